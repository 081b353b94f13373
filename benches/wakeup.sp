* tsense wakeup bench: en edge to output within 0.5 degC, bus at 0 V
.include ../circuits/tsense.sp
.include harness.inc
.include measures.inc

.param ton   = 2u
.param tstop = 12u
.csparam ton = {ton}

* host enable, 20 ns edge through 1 kOhm
ven    enh   0    pwl(0 0 {ton} 0 {ton+20n} {vdd})
ren    enh   en   1k

* bus: wire and sampler, discharged
cwire  vout  0    10p
csamp  vout  0    2p
.ic v(vout) = 0

.save v(vout) v(tdie)
.control
tran 5n 12u 0 10n
let last    = length(time) - 1
let vfinal  = v(vout)[last]
let line    = 4m * (v(tdie)[0] + 273.15)
let settle_us = line_settle_us(time, v(vout), vfinal, 2m, ton, v(tdie)[0])
print vfinal line
print settle_us
.endc
.end
