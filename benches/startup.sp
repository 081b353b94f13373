* tsense startup bench: supply ramps with en held high
.include ../circuits/tsense.sp
.include harness.inc
.include measures.inc

.param ramp  = 1
.param tramp = 1u
.csparam tramp = {tramp}

* en tied to the host supply through 1 kOhm
ren    vsrc  en   1k

* bus: wire and sampler
cwire  vout  0    10p
csamp  vout  0    2p

.save v(vout) v(tdie)
.control
tran 5n 11u 0 20n
let last    = length(time) - 1
let vfinal  = v(vout)[last]
let line    = 4m * (v(tdie)[0] + 273.15)
let fast_us = line_settle_us(time, v(vout), vfinal, 2m, tramp, v(tdie)[0])
let fast_us = fast_us * (fast_us gt 0)
print vfinal line fast_us
set fast_keep = "$&fast_us"

alterparam tramp = 100u
reset
tran 20n 110u 0 50n
let fast_us = $fast_keep
let last    = length(time) - 1
let vfinal  = v(vout)[last]
let slow_us = line_settle_us(time, v(vout), vfinal, 2m, 100u, v(tdie)[0])
let slow_us = slow_us * (slow_us gt 0)
print vfinal slow_us
let settle_us = worse_of(fast_us, slow_us)
print settle_us
.endc
.end
