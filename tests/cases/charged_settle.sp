* known answers of the charged wake-up figure: a settling time of 1.5 us kept
* while every excursion lies inside its bound, and 1000 us when any one of
* them lies outside
.include ../../benches/measures.inc
vone one 0 1
rone one 0 1k
.control
op
let inside_us     = charged_settle_us(1.5, 0.29, 0.29, 0.81, 1.74)
let rails_in_us   = charged_settle_us(1.5, -2, -0.5, 0.93, 1.59)
let above_us      = charged_settle_us(1.5, 0.31, 0.29, 0.81, 1.74)
let below_us      = charged_settle_us(1.5, 0.29, 0.31, 0.81, 1.74)
let low_us        = charged_settle_us(1.5, 0.29, 0.29, 0.79, 1.74)
let high_us       = charged_settle_us(1.5, 0.29, 0.29, 0.81, 1.76)
let failed_us     = charged_settle_us(1000, 0, 0, 1.2, 1.2)
print inside_us rails_in_us above_us below_us low_us high_us failed_us
.endc
.end
