* garbled input: a branch with no current gives no finite offset
.include ../../benches/measures.inc
btemp tdie 0 v = temper
rtemp tdie 0 1k
.control
op
let dead = core_offset_mv(0.1m, 1u, 0, v(tdie))
print dead
.endc
.end
