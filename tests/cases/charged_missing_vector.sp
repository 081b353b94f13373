* garbled input: rail excursions asked of a node that the run did not save
.include ../../benches/measures.inc
vout vout 0 pwl(0 0 1u 1.2)
rout vout 0 1k
.save v(vout)
.control
tran 10n 5u 0 10n
let missing_above_v = above_after(time, v(other), v(vout), 0)
let missing_below_v = below_after(time, v(other), 0)
let missing_low_v   = low_after(time, v(other), 0)
print missing_above_v missing_below_v missing_low_v
.endc
.end
