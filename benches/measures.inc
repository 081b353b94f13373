* ---------------------------------------------------------------------------
* measures.inc: measurement functions shared by the benches
* ---------------------------------------------------------------------------
* Included ahead of a bench's own control block, which calls these functions.
.control
* ---------------------------------------------------------------------------
* Settling
* ---------------------------------------------------------------------------
* Time in us from t0 to the last point at which x lies outside final +- band.
* Negative when x stays inside the band from before t0.
define settle_time_us(t, x, final, band, t0) (vecmax(t * (abs(x - final) gt band)) - t0) * 1e6

* The larger of two figures, for a bench that reports the worse of two runs.
define worse_of(a, b) a * (a ge b) + b * (b gt a)

* 1 when a final output lies more than 10 % from the nominal 4 mV/K line at
* the die temperature tdie in degC.
define off_line(final, tdie) abs(final - 4m * (tdie + 273.15)) gt 0.4m * (tdie + 273.15)

* ---------------------------------------------------------------------------
* Peaks
* ---------------------------------------------------------------------------
* The highest value of x from t0 on, the depth in mV of its lowest value
* from t0 on below final, and that lowest value. The points before t0 are
* moved 1000 V out of reach.
define peak_after(t, x, t0) vecmax(x - 1000 * (t lt t0))
define dip_below_mv(t, x, final, t0) (final - vecmin(x + 1000 * (t lt t0))) * 1e3
define low_after(t, x, t0) vecmin(x + 1000 * (t lt t0))

* How far in V a node x rises above the supply top, and falls below 0 V,
* at its worst from t0 on. Negative while it stays inside.
define above_after(t, x, top, t0) vecmax(x - top - 1000 * (t lt t0))
define below_after(t, x, t0) vecmax(-x - 1000 * (t lt t0))

* ---------------------------------------------------------------------------
* Operating state
* ---------------------------------------------------------------------------
* dVbe of the 1:8 npn pair at tdie degC, with the emission coefficient's rise
* over temperature, and 1 when the voltage across R1 lies more than 20 % from
* it, which means that the core is not at its PTAT operating point.
define dvbe_volts(tdie) 1.018 * (1 + 1.5e-4 * (tdie - 27)) * 8.617333e-5 * (tdie + 273.15) * ln(8)
define off_ptat(across, tdie) abs(across / dvbe_volts(tdie) - 1) gt 0.2

* 1 when the output lies more than 10 mV from the tap that the buffer follows.
define off_follow(out, tap) abs(out - tap) gt 10m

* 1 when a part does not work at a reading: its core is off its PTAT point or
* its buffer does not follow the tap.
define part_fails(across, tdie, out, tap) (off_ptat(across, tdie) + off_follow(out, tap)) gt 0

* A figure where fails is 0, and the failing value where it is 1. A
* comparison given as an argument of a function must stand in parentheses,
* because ngspice otherwise miscounts the arguments.
define checked(value, fails, failing) value * (1 - fails) + failing * fails

* 1 when a measure found no event. A bench presets each measured name to
* 1e99 before the measure runs, because a measure that finds no event keeps
* the value that its name held before.
define missed(value) value ge 1e99

* An average over a window that the run did not reach is no error in ngspice,
* so the bench replaces it by 1e99 where the run ends before the window does.
define reached(t, average, to) checked(average, (vecmax(t) lt to), 1e99)

* ---------------------------------------------------------------------------
* Settling with the checks
* ---------------------------------------------------------------------------
* The settling time of an output x from t0, with its final value, the voltage
* across R1 and the tap at the final time. It is 1000 us when the final value
* is off the line or the part fails there. An unbiased output floats into the
* line window at the temperature ends, so the line alone does not catch a dead
* core. A negative time becomes 0 only for a part that passes.
define settle_fails(final, tdie, across, tap) (off_line(final, tdie) + part_fails(across, tdie, final, tap)) gt 0
define checked_settle_us(t, x, final, band, t0, tdie, across, tap) checked(settle_time_us(t, x, final, band, t0) * (settle_time_us(t, x, final, band, t0) gt 0), settle_fails(final, tdie, across, tap), 1000)

* A checked settling time onto a charged bus, 1000 us when a node went more
* than 0.3 V beyond a rail or the output left 0.8 to 1.75 V on the way.
define charged_fails(above, below, low, high) ((above gt 0.3) + (below gt 0.3) + (low lt 0.8) + (high gt 1.75)) gt 0
define charged_settle_us(settle, above, below, low, high) checked(settle, charged_fails(above, below, low, high), 1000)

* ---------------------------------------------------------------------------
* Offsets
* ---------------------------------------------------------------------------
* Core offset referred to dVbe in mV: the NMOS source difference V(ra) - V(q1)
* plus kT/q ln(I_Q1 / I_R1), the mirror error that reaches dVbe through the
* diodes.
define core_offset_mv(sources, iq1, ir1, tdie) (sources + 8.617333e-5 * (tdie + 273.15) * ln(iq1 / ir1)) * 1e3

* Input offset of a unity-gain buffer in mV, output minus input.
define buffer_offset_mv(out, inp) (out - inp) * 1e3

* A failing part prints a draw from 500 to 1500 mV, seeded by the sample's
* .option seed, not a constant. signoff reports a sigma row whose samples all
* print the same number as an error, not as a failed row, and such an error
* does not catch a planted fault.
define checked_offset_mv(offset, fails) checked(offset, fails, 1000 + 500 * sunif(0))

* A failing part's branch currents are replaced by 1 A each, so that the
* logarithm stays finite when the core carries no current.
define checked_core_offset_mv(sources, iq1, ir1, tdie, across, out, tap) checked_offset_mv(core_offset_mv(sources, checked(iq1, part_fails(across, tdie, out, tap), 1), checked(ir1, part_fails(across, tdie, out, tap), 1), tdie), part_fails(across, tdie, out, tap))
define checked_buffer_offset_mv(out, tap, across, tdie) checked_offset_mv(buffer_offset_mv(out, tap), part_fails(across, tdie, out, tap))

* ---------------------------------------------------------------------------
* Supply current
* ---------------------------------------------------------------------------
* Current drawn from a supply source in uA and nA: ngspice counts a source's
* current positive into its plus terminal, so a load reads negative.
define drawn_ua(current) -current * 1e6
define drawn_na(current) -current * 1e9

* The average supply current of a window, or 1000 uA and 1000 nA where the
* part fails at its reading or a measure found nothing.
define reading_fails(across, tdie, out, tap) (part_fails(across, tdie, out, tap) + missed(across) + missed(out) + missed(tap)) gt 0
define checked_ua(average, across, tdie, out, tap) checked(drawn_ua(average), ((reading_fails(across, tdie, out, tap) + missed(average)) gt 0), 1000)
define checked_na(average, across, tdie, out, tap) checked(drawn_na(average), ((reading_fails(across, tdie, out, tap) + missed(average)) gt 0), 1000)
* ---------------------------------------------------------------------------
* Start-up hold
* ---------------------------------------------------------------------------
* The detector's copy current over its pull-up current, and the smaller of
* two figures.
define hold_ratio(copy, pull) copy / pull
define lesser_of(a, b) a * (a le b) + b * (b lt a)

* The largest distance in percent of x from its settled value from t0 on.
define excursion_pct(t, x, settled, t0) vecmax(abs(x - settled) * (t ge t0)) / abs(settled) * 100

* The smallest ratio of three readings (copy and pull-up at each supply
* level), or 0 where a reading is missing, R1 is off its PTAT point at the
* first reading, or R1 moves more than 2 % from it afterwards.
define least_ratio(cl, pl, ch, ph, cb, pb) lesser_of(lesser_of(hold_ratio(cl, pl), hold_ratio(ch, ph)), hold_ratio(cb, pb))
define readings_missed(cl, pl, ch, ph, cb, pb) (missed(cl) + missed(pl) + missed(ch) + missed(ph) + missed(cb) + missed(pb)) gt 0
define hold_fails(settled, moved_pct, tdie) (missed(settled) + off_ptat(settled, tdie) + (moved_pct gt 2)) gt 0
* 1 when the start-up branch fired again after the first reading: the
* checked ratio is 0, or the start-up node s rose above 0.5 V, where the
* branch's pull-downs on vbp and vbpc begin to conduct.
define branch_fired(ratio, s_peak) ((ratio le 0) + (s_peak gt 0.5)) gt 0
define checked_hold_ratio(cl, pl, ch, ph, cb, pb, settled, moved_pct, tdie) checked(least_ratio(cl, pl, ch, ph, cb, pb), ((readings_missed(cl, pl, ch, ph, cb, pb) + hold_fails(settled, moved_pct, tdie)) gt 0), 0)
* ---------------------------------------------------------------------------
* Sampling
* ---------------------------------------------------------------------------
* The max - min of x from t0 to t1. The points outside are moved 1000 V out
* of reach.
define spread_within(t, x, t0, t1) vecmax(x - 1000 * ((t lt t0) + (t gt t1))) - vecmin(x + 1000 * ((t lt t0) + (t gt t1)))

* The largest distance in mV of a vector of sampled values from the settled
* bus.
define worst_sample_mv(samples, settled) vecmax(abs(samples - settled)) * 1e3

* The worst sampling error, or 1000 mV where a sample or a reading is
* missing, the settled bus is off the line or the part fails there, or the
* bus still moved by more than 0.1 mV max - min in the window before the
* first conversion, which makes it no settled reference.
define sample_fails(settled, spread, tdie, across, tap) (settle_fails(settled, tdie, across, tap) + missed(settled) + missed(across) + missed(tap) + (spread gt 0.1m)) gt 0
define checked_sample_mv(worst, settled, spread, tdie, across, tap) checked(worst, ((sample_fails(settled, spread, tdie, across, tap) + missed(worst)) gt 0), 1000)
.endc
