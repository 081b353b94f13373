* garbled input: settling asked of a node that the run did not save
.include ../../benches/measures.inc
vout vout 0 pwl(0 0 1u 1.2)
rout vout 0 1k
.save v(vout)
.control
tran 10n 5u 0 10n
let missing_us = settle_time_us(time, v(other), 1.2, 2m, 0)
print missing_us
.endc
.end
