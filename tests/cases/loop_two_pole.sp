* known answer: a loop gain of 1000 with poles at 1 kHz and 1 MHz, broken at
* the feedback wire from vout to inn as in the loop bench
.include ../../benches/measures.inc
vinj inn  vout dc 0 ac 1
g1   n1   0    inn 0 1m
r1   n1   0    1meg
c1   n1   0    159.1549p
e2   n2   0    n1  0 1
r2   n2   vout 1k
c2   vout 0    159.1549p
.control
set part_failed = 0
ac dec 200 10 100meg
.endc
.include ../../benches/loop_margin.inc
.end
