* known answer: exponential approaches to 1.2 V with tau = 1 us from 2 us,
* from below and from above: ln(1.2 / band) tau after the start
.include ../../benches/measures.inc
brise  rise  0 v = 1.2 * (1 - exp(-max(time - 2u, 0) / 1u))
bfall  fall  0 v = 1.2 * (1 + exp(-max(time - 2u, 0) / 1u))
rrise  rise  0 1k
rfall  fall  0 1k
.control
tran 5n 20u 0 5n
let last        = length(time) - 1
let rising_us   = settle_time_us(time, v(rise), v(rise)[last], 2m, 2u)
let falling_us  = settle_time_us(time, v(fall), v(fall)[last], 2m, 2u)
let narrow_us   = settle_time_us(time, v(rise), v(rise)[last], 1m, 2u)
print rising_us falling_us narrow_us
.endc
.end
