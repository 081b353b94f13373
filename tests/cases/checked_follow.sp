* known answers of the checked settling time at 27 degC: an output on the line
* with tau 1 us from 2 us, its tap 9 and 11 mV away on either side, and the
* core 15 and 25 % off dVbe on either side
.include ../../benches/measures.inc
bgood  good  0 v = 1.2006 * (1 - exp(-max(time - 2u, 0) / 1u))
rgood  good  0 1k
.control
tran 5n 20u 0 5n
let last     = length(time) - 1
let final    = v(good)[last]
let dvbe     = dvbe_volts(27)

* follower check only
let tap_high_9mv_us  = checked_settle_us(time, v(good), final, 2m, 2u, 27, dvbe, final + 9m)
let tap_low_9mv_us   = checked_settle_us(time, v(good), final, 2m, 2u, 27, dvbe, final - 9m)
let tap_high_11mv_us = checked_settle_us(time, v(good), final, 2m, 2u, 27, dvbe, final + 11m)
let tap_low_11mv_us  = checked_settle_us(time, v(good), final, 2m, 2u, 27, dvbe, final - 11m)
print tap_high_9mv_us tap_low_9mv_us tap_high_11mv_us tap_low_11mv_us

* core check only
let core_low_15pct_us  = checked_settle_us(time, v(good), final, 2m, 2u, 27, 0.85 * dvbe, final)
let core_high_15pct_us = checked_settle_us(time, v(good), final, 2m, 2u, 27, 1.15 * dvbe, final)
let core_low_25pct_us  = checked_settle_us(time, v(good), final, 2m, 2u, 27, 0.75 * dvbe, final)
let core_high_25pct_us = checked_settle_us(time, v(good), final, 2m, 2u, 27, 1.25 * dvbe, final)
print core_low_15pct_us core_high_15pct_us core_low_25pct_us core_high_25pct_us
.endc
.end
