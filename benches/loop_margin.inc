* ---------------------------------------------------------------------------
* loop_margin.inc: unity-gain frequency and phase margin of a broken loop
* ---------------------------------------------------------------------------
* Included after a bench's own control block, which has run an ac analysis
* with a 1 V injection from vout to inn, the amplifier's inverting input, so
* the loop gain is -v(vout)/v(inn), and has set the variable part_failed to
* 1 for a part that fails at its operating point, 0 otherwise. A variable,
* not a vector, because the ac analysis opens a plot of its own.
* measures.inc stands ahead of it.
.control
let gain     = -v(vout) / v(inn)
let loop_db  = db(gain)
let loop_deg = cph(gain) * 180 / pi

* measures preset, since one that finds no event keeps its old value
let ugf          = 1e99
let phase_at_ugf = 1e99
meas ac ugf when loop_db=0 fall=1

* ngspice crashes on a find at 1e99 Hz, so a missed crossing is looked up at 0 Hz
let ugf_at       = checked(ugf, missed(ugf), 0)
meas ac phase_at_ugf find loop_deg at=ugf_at

* 0 deg for a part that fails or a loop without a unity-gain crossing
let no_margin        = ($part_failed + missed(ugf) + missed(phase_at_ugf)) gt 0
let phase_margin_deg = checked(180 + phase_at_ugf, no_margin, 0)
let ugf_mhz          = checked(ugf / 1e6, no_margin, 0)
print ugf_mhz
print phase_margin_deg
.endc
