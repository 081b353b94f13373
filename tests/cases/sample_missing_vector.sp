* garbled input: the sampling figures asked of a node that the run did not save
.include ../../benches/measures.inc
vbus bus 0 pwl(0 0 1u 1.2)
rbus bus 0 1k
.save v(bus)
.control
tran 10n 5u 0 10n
let missing_spread_mv = spread_within(time, v(samp), 0, 5u) * 1e3
let missing_worst_mv  = worst_sample_mv(v(samp), 1.2)
print missing_spread_mv missing_worst_mv
.endc
.end
