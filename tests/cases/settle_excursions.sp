* known answer: a settled 1.2 V output with two excursions, 10 mV at 3 to 3.5 us
* and 3 mV at 8 to 8.5 us, and the same two in the other order
.include ../../benches/measures.inc
vbig   big   0 pwl(0 1.2 3u 1.2 3.001u 1.21  3.5u 1.21  3.501u 1.2 8u 1.2 8.001u 1.203 8.5u 1.203 8.501u 1.2 12u 1.2)
vsmall small 0 pwl(0 1.2 3u 1.2 3.001u 1.203 3.5u 1.203 3.501u 1.2 8u 1.2 8.001u 1.21  8.5u 1.21  8.501u 1.2 12u 1.2)
rbig   big   0 1k
rsmall small 0 1k
.control
tran 1n 12u 0 1n
let big_first_2mv   = settle_time_us(time, v(big), 1.2, 2m, 0)
let big_first_5mv   = settle_time_us(time, v(big), 1.2, 5m, 0)
let small_first_2mv = settle_time_us(time, v(small), 1.2, 2m, 0)
let small_first_5mv = settle_time_us(time, v(small), 1.2, 5m, 0)
let before_start    = settle_time_us(time, v(big), 1.2, 5m, 4u)
print big_first_2mv big_first_5mv small_first_2mv small_first_5mv before_start
.endc
.end
