* tsense core_offset bench: core offset referred to dVbe, enabled core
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

.save v(xdut.xopen.xcore.ra) v(xdut.xopen.xcore.q1) v(xdut.xopen.xcore.q8) v(xdut.xopen.vtap) v(vout) v(tdie)
.save @n.xdut.xopen.xcore.xmna.nsg13_hv_nmos[ids] @n.xdut.xopen.xcore.xmnb.nsg13_hv_nmos[ids]
.control
tran 10n 10u 0 50n
let last      = length(time) - 1
let tdie      = v(tdie)[0]
let sources   = v(xdut.xopen.xcore.ra)[last] - v(xdut.xopen.xcore.q1)[last]
let branch_q1 = @n.xdut.xopen.xcore.xmna.nsg13_hv_nmos[ids][last]
let branch_r1 = @n.xdut.xopen.xcore.xmnb.nsg13_hv_nmos[ids][last]
let across    = v(xdut.xopen.xcore.ra)[last] - v(xdut.xopen.xcore.q8)[last]
let out       = v(vout)[last]
let tap       = v(xdut.xopen.vtap)[last]
let offset_mv = checked_core_offset_mv(sources, branch_q1, branch_r1, tdie, across, out, tap)
print branch_q1 branch_r1 sources across out tap
print offset_mv
.endc
.end
