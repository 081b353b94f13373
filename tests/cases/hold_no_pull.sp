* garbled input: a pull-up that carries no current gives no finite ratio
.include ../../benches/measures.inc
btemp tdie 0 v = temper
rtemp tdie 0 1k
.control
op
let dead = hold_ratio(2.4u, 0 * v(tdie))
print dead
.endc
.end
