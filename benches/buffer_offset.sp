* tsense buffer_offset bench: vout - vtap of the enabled macro
.include ../circuits/tsense.sp
.include harness.inc
.include measures.inc

.param ton = 2u

* host enable, 20 ns edge through 1 kOhm
ven    enh   0    pwl(0 0 {ton} 0 {ton+20n} {vdd})
ren    enh   en   1k

* bus: wire and sampler
cwire  vout  0    10p
csamp  vout  0    2p

.save v(vout) v(tdie) v(xdut.xopen.xcore.ra) v(xdut.xopen.xcore.q8) v(xdut.xopen.vtap)
.control
tran 10n 10u 0 50n
let last      = length(time) - 1
let tdie      = v(tdie)[0]
let out       = v(vout)[last]
let tap       = v(xdut.xopen.vtap)[last]
let across    = v(xdut.xopen.xcore.ra)[last] - v(xdut.xopen.xcore.q8)[last]
let offset_mv = checked_buffer_offset_mv(out, tap, across, tdie)
print out tap across
print offset_mv
.endc
.end
