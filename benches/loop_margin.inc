* ---------------------------------------------------------------------------
* loop_margin.inc: unity-gain frequency and phase margin of a broken loop
* ---------------------------------------------------------------------------
* Included after a bench's own control block, which has run an ac analysis
* with a 1 V injection from vout to inn, the amplifier's inverting input, so
* the loop gain is -v(vout)/v(inn).
.control
let gain     = -v(vout) / v(inn)
let loop_db  = db(gain)
let loop_deg = cph(gain) * 180 / pi
meas ac ugf when loop_db=0 fall=1
meas ac phase_at_ugf find loop_deg at=ugf
let phase_margin_deg = 180 + phase_at_ugf
let ugf_mhz = ugf / 1e6
print ugf_mhz
print phase_margin_deg
.endc
