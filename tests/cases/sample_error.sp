* known answers of the sampling figures: the worst distance of a set of
* samples from the settled bus in either order, the max - min of a window,
* and 1000 mV for a part that fails, a bus still moving or a missing reading
.include ../../benches/measures.inc
vbus   bus   0 pwl(0 1.2 1u 1.2 2u 1.2005 3u 1.2005 4u 1.1995 5u 1.2)
rbus   bus   0 1k
.control
tran 10n 5u 0 10n

* worst sample, the low one and the high one first and last
compose low_first  values 1.1992 1.2006 1.2003 1.2007
compose low_last   values 1.2003 1.2007 1.2006 1.1992
compose high_first values 1.2020 1.1998 1.2006 1.2001
compose high_last  values 1.2001 1.2006 1.1998 1.2020
compose unread     values 1.2001 1e99 1.2006 1.1998
let low_first_mv  = worst_sample_mv(low_first, 1.2006)
let low_last_mv   = worst_sample_mv(low_last, 1.2006)
let high_first_mv = worst_sample_mv(high_first, 1.2006)
let high_last_mv  = worst_sample_mv(high_last, 1.2006)
print low_first_mv low_last_mv high_first_mv high_last_mv

* max - min of a window, with the points outside it out of reach
let flat_mv   = spread_within(time, v(bus), 0, 1u) * 1e3
let rising_mv = spread_within(time, v(bus), 1u, 3u) * 1e3
let whole_mv  = spread_within(time, v(bus), 0, 5u) * 1e3
print flat_mv rising_mv whole_mv

* checked figure at 27 degC: a working part, then each check failed alone
let line  = 4m * (27 + 273.15)
let dvbe  = dvbe_volts(27)
let good_mv        = checked_sample_mv(0.35, line, 0.09m, 27, dvbe, line)
let dead_core_mv   = checked_sample_mv(0.35, line, 0.09m, 27, 0.75 * dvbe, line)
let apart_mv       = checked_sample_mv(0.35, line, 0.09m, 27, dvbe, line + 11m)
let off_line_mv    = checked_sample_mv(0.35, 0.85 * line, 0.09m, 27, dvbe, 0.85 * line)
let moving_mv      = checked_sample_mv(0.35, line, 0.11m, 27, dvbe, line)
let unsampled_mv   = checked_sample_mv(worst_sample_mv(unread, line), line, 0.09m, 27, dvbe, line)
let unsettled_mv   = checked_sample_mv(0.35, 1e99, 0.09m, 27, dvbe, line)
let unread_r1_mv   = checked_sample_mv(0.35, line, 0.09m, 27, 1e99, line)
let unread_tap_mv  = checked_sample_mv(0.35, line, 0.09m, 27, dvbe, 1e99)
print good_mv dead_core_mv apart_mv off_line_mv moving_mv
print unsampled_mv unsettled_mv unread_r1_mv unread_tap_mv
.endc
.end
