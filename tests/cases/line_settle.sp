* known answer: an output settling on the line at 27 degC, tau 1 us from 2 us,
* and the same waveform scaled to 0.8 V, which is off the line
.include ../../benches/measures.inc
btemp  tdie  0 v = temper
bgood  good  0 v = 1.2006 * (1 - exp(-max(time - 2u, 0) / 1u))
bstuck stuck 0 v = 0.8 * (1 - exp(-max(time - 2u, 0) / 1u))
rtemp  tdie  0 1k
rgood  good  0 1k
rstuck stuck 0 1k
.control
tran 5n 20u 0 5n
let last      = length(time) - 1
let tdie      = v(tdie)[0]
let dvbe      = dvbe_volts(tdie)
let good_us   = checked_settle_us(time, v(good), v(good)[last], 2m, 2u, tdie, dvbe, v(good)[last])
let stuck_us  = checked_settle_us(time, v(stuck), v(stuck)[last], 2m, 2u, tdie, dvbe, v(stuck)[last])
print good_us stuck_us
.endc
.end
