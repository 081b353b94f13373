* garbled input: peak and dip asked of a node that the run did not save
.include ../../benches/measures.inc
vout vout 0 pwl(0 0 1u 1.2)
rout vout 0 1k
.save v(vout)
.control
tran 10n 5u 0 10n
let missing_v  = peak_after(time, v(other), 0)
let missing_mv = dip_below_mv(time, v(other), 1.2, 0)
print missing_v missing_mv
.endc
.end
