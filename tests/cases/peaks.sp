* known answers of the peak and the dip: a 2 V spike at 1 us ahead of a
* 1.3 V overshoot at 3 us, and a 0.5 V dip at 1 us ahead of a 30 mV dip at
* 3 us, both settling to 1.2 V; the same spikes in the other order
.include ../../benches/measures.inc
vbig   big   0 pwl(0 1.2 0.9u 1.2 1u 2   1.1u 1.2 2.9u 1.2 3u 1.3  3.1u 1.2 10u 1.2)
vsmall small 0 pwl(0 1.2 0.9u 1.2 1u 1.3 1.1u 1.2 2.9u 1.2 3u 2    3.1u 1.2 10u 1.2)
vdeep  deep  0 pwl(0 1.2 0.9u 1.2 1u 0.7 1.1u 1.2 2.9u 1.2 3u 1.17 3.1u 1.2 10u 1.2)
vshal  shal  0 pwl(0 1.2 0.9u 1.2 1u 1.17 1.1u 1.2 2.9u 1.2 3u 0.7 3.1u 1.2 10u 1.2)
vover  over  0 pwl(0 1.2 0.9u 1.2 1u 0.7 1.1u 1.2 2.9u 1.2 3u 1.25 3.1u 1.2 10u 1.2)
rbig   big   0 1k
rsmall small 0 1k
rdeep  deep  0 1k
rshal  shal  0 1k
rover  over  0 1k
.control
tran 5n 10u 0 5n
let big_after_2us      = peak_after(time, v(big), 2u)
let big_from_0us       = peak_after(time, v(big), 0)
let small_after_2us    = peak_after(time, v(small), 2u)
let deep_dip_2us_mv    = dip_below_mv(time, v(deep), 1.2, 2u)
let deep_dip_0us_mv    = dip_below_mv(time, v(deep), 1.2, 0)
let shallow_dip_2us_mv = dip_below_mv(time, v(shal), 1.2, 2u)
let over_dip_2us_mv    = dip_below_mv(time, v(over), 1.2, 2u)
print big_after_2us big_from_0us small_after_2us
print deep_dip_2us_mv deep_dip_0us_mv shallow_dip_2us_mv over_dip_2us_mv
.endc
.end
