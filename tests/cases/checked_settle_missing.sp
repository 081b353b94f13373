* garbled input: the voltage across R1 taken from a node that the run did not save
.include ../../benches/measures.inc
vout vout 0 pwl(0 0 1u 1.2006)
rout vout 0 1k
.save v(vout)
.control
tran 10n 5u 0 10n
let last       = length(time) - 1
let missing_us = checked_settle_us(time, v(vout), v(vout)[last], 2m, 0, 27, v(ra)[last], v(vout)[last])
print missing_us
.endc
.end
