* garbled input: a loop bench that never set part_failed gives no margin
.include ../../benches/measures.inc
vinj inn  vout dc 0 ac 1
g1   vout 0    inn 0 10m
r1   vout 0    1k
c1   vout 0    159.1549p
.control
ac dec 200 10 100meg
.endc
.include ../../benches/loop_margin.inc
.end
