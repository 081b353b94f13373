* known answers of the checked settling time: the floating outputs of a dead
* core at -40 and 125 degC, which lie inside the line window, the same
* waveforms with the core at its PTAT point, and a flat output already settled
.include ../../benches/measures.inc
vcold  cold  0 0.916
bhot   hot   0 v = 1.708 * (1 - exp(-max(time - 1u, 0) / 0.2u))
rcold  cold  0 1k
rhot   hot   0 1k
.control
tran 5n 12u 0 5n
let last      = length(time) - 1
let cold_end  = v(cold)[last]
let hot_end   = v(hot)[last]

* dead core: almost nothing across R1, output following its tap
let cold_dead_us = checked_settle_us(time, v(cold), cold_end, 2m, 2u, -40, 0.1p, cold_end)
let hot_dead_us  = checked_settle_us(time, v(hot), hot_end, 2m, 1u, 125, 7.7u, hot_end)

* working core: the flat output's negative time becomes 0
let cold_good_us = checked_settle_us(time, v(cold), cold_end, 2m, 2u, -40, dvbe_volts(-40), cold_end)
let hot_good_us  = checked_settle_us(time, v(hot), hot_end, 2m, 1u, 125, dvbe_volts(125), hot_end)
let cold_raw_us  = settle_time_us(time, v(cold), cold_end, 2m, 2u)
print cold_dead_us hot_dead_us cold_good_us hot_good_us cold_raw_us
.endc
.end
