* tsense core_state design run: npn pair dVbe/T and NMOS pair drains
.include ../circuits/tsense.sp
.include harness.inc

.param ton = 2u

* host enable, 20 ns edge through 1 kOhm
ven    enh   0    pwl(0 0 {ton} 0 {ton+20n} {vdd})
ren    enh   en   1k

* bus: wire and sampler
cwire  vout  0    10p
csamp  vout  0    2p

.save v(xdut.xopen.xcore.q1) v(xdut.xopen.xcore.q8) v(xdut.xopen.xcore.ra) v(xdut.xopen.xcore.da) v(xdut.xopen.xcore.db) v(tdie) v(vout)
.control
tran 10n 10u 0 20n
let last        = length(time) - 1
let kelvin      = v(tdie)[0] + 273.15
let dvbe_uv_k   = (v(xdut.xopen.xcore.q1)[last] - v(xdut.xopen.xcore.q8)[last]) / kelvin * 1e6
let drain_a     = v(xdut.xopen.xcore.da)[last]
let drain_b     = v(xdut.xopen.xcore.db)[last]
let drain_mv    = (drain_b - drain_a) * 1e3
let sources_mv  = (v(xdut.xopen.xcore.ra)[last] - v(xdut.xopen.xcore.q1)[last]) * 1e3
let vout_v      = v(vout)[last]
print dvbe_uv_k drain_a drain_b drain_mv sources_mv vout_v
.endc
.end
