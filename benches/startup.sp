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

.save v(vout) v(tdie) v(xdut.xopen.xcore.ra) v(xdut.xopen.xcore.q8) v(xdut.xopen.vtap)
.control
* 1 us ramp
tran 5n 11u 0 20n
let last    = length(time) - 1
let tdie    = v(tdie)[0]
let vfinal  = v(vout)[last]
let line    = 4m * (tdie + 273.15)
let across  = v(xdut.xopen.xcore.ra)[last] - v(xdut.xopen.xcore.q8)[last]
let tap     = v(xdut.xopen.vtap)[last]
let fast_us = checked_settle_us(time, v(vout), vfinal, 2m, tramp, tdie, across, tap)
print vfinal line across tap fast_us
set fast_keep = "$&fast_us"

* 100 us ramp
* Below about 2 V the start-up branch fires again and again, and with a 50 ns
* step limit the run stopped at slow_cold where the trigger switched (55 us,
* vdd 1.66 V), at a point that moved with femtofarads of wire load.
alterparam tramp = 100u
reset
tran 20n 110u 0 20n
let fast_us = $fast_keep
let last    = length(time) - 1
let tdie    = v(tdie)[0]
let vfinal  = v(vout)[last]
let across  = v(xdut.xopen.xcore.ra)[last] - v(xdut.xopen.xcore.q8)[last]
let tap     = v(xdut.xopen.vtap)[last]
let slow_us = checked_settle_us(time, v(vout), vfinal, 2m, 100u, tdie, across, tap)
print vfinal across tap slow_us
let settle_us = worse_of(fast_us, slow_us)
print settle_us
.endc
.end
