* known answer: a loop gain of 0.5 with one pole at 1 kHz never crosses 0 dB,
* so its measure finds no event and the margin is 0 deg
.include ../../benches/measures.inc
vinj inn  vout dc 0 ac 1
g1   vout 0    inn 0 0.5m
r1   vout 0    1k
c1   vout 0    159.1549n
.control
set part_failed = 0
ac dec 200 10 100meg
.endc
.include ../../benches/loop_margin.inc
.end
