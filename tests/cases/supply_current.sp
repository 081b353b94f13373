* known answer: 3.3 V into 33 kOhm draws 100 uA, into 33 MOhm 100 nA
.include ../../benches/measures.inc
vbig   big   0 3.3
vsmall small 0 3.3
rbig   big   0 33k
rsmall small 0 33meg
.control
op
let big_ua   = drawn_ua(i(vbig))
let small_na = drawn_na(i(vsmall))
print big_ua small_na
.endc
.end
