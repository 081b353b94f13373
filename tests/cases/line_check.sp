* known answer: outputs on, near and far from the nominal line at 27 degC, and
* flat outputs of a working core on and off the line
.include ../../benches/measures.inc
btemp tdie 0 v = temper
rtemp tdie 0 1k
vkept kept 0 1.2006
vlow  low  0 1.068534
vzero zero 0 0
rkept kept 0 1k
rlow  low  0 1k
rzero zero 0 1k
.control
tran 10n 5u 0 10n
let last        = length(time) - 1
let tdie        = v(tdie)[0]
let on_line     = off_line(1.2006, tdie)
let low_9pct    = off_line(1.2006 * 0.91, tdie)
let high_9pct   = off_line(1.2006 * 1.09, tdie)
let low_11pct   = off_line(1.2006 * 0.89, tdie)
let high_11pct  = off_line(1.2006 * 1.11, tdie)
let stuck       = off_line(0, tdie)
print on_line low_9pct high_9pct low_11pct high_11pct stuck

* as the benches use it, with the core at its PTAT point and the tap followed
let dvbe      = dvbe_volts(tdie)
let kept_us   = checked_settle_us(time, v(kept), v(kept)[last], 2m, 2u, tdie, dvbe, v(kept)[last])
let low_us    = checked_settle_us(time, v(low), v(low)[last], 2m, 2u, tdie, dvbe, v(low)[last])
let stuck_us  = checked_settle_us(time, v(zero), v(zero)[last], 2m, 2u, tdie, dvbe, v(zero)[last])
print kept_us low_us stuck_us
.endc
.end
