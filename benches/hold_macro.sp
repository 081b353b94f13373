* tsense hold_macro record bench: whole macro through supply moves, does the start-up branch fire again
.include ../circuits/tsense.sp
.include measures.inc

.param ton    = 2u
.param tlow   = 8u
.param thigh  = 13u
.param tback  = 18u

* ---------------------------------------------------------------------------
* Host
* ---------------------------------------------------------------------------
* As in the hold bench: up from 0 V in 1 us with en low, enabled at 3.0 V,
* then to 3.6 V and back in 1 us each. The corner's vdd is not used.
vsup   vsrc   0     pwl(0 0 1u 3.0 {tlow} 3.0 {tlow+1u} 3.6 {thigh} 3.6 {thigh+1u} 3.0)
rsup   vsrc   vddl  1
lsup   vddl   vdd   2n

* host enable, 20 ns edge through 1 kOhm, at the supply's level
ven    enh    0     pwl(0 0 {ton} 0 {ton+20n} 3.0 {tlow} 3.0 {tlow+1u} 3.6 {thigh} 3.6 {thigh+1u} 3.0)
ren    enh    en    1k

* code 32: trim5 follows the supply, the other pins sit at 0 V
rtrim5 vsrc   trim5 1k
rtrim4 0      trim4 1k
rtrim3 0      trim3 1k
rtrim2 0      trim2 1k
rtrim1 0      trim1 1k
rtrim0 0      trim0 1k

* die temperature as a node
btemp  tdie   0     v = temper

* bus: wire and sampler
cwire  vout   0     10p
csamp  vout   0     2p

* macro
xdut   vdd 0 en trim5 trim4 trim3 trim2 trim1 trim0 vout tsense

.save v(tdie) v(xdut.xopen.xcore.ra) v(xdut.xopen.xcore.q8) v(xdut.xopen.xcore.s) v(xdut.xopen.run)
.save @n.xdut.xopen.xcore.xmhc.nsg13_hv_pmos[ids] @n.xdut.xopen.xcore.xmhu6.nsg13_hv_pmos[ids]
.control
tran 10n 18u 0 20n
let tdie     = v(tdie)[0]
let r1_volts = v(xdut.xopen.xcore.ra) - v(xdut.xopen.xcore.q8)
let copy     = abs(@n.xdut.xopen.xcore.xmhc.nsg13_hv_pmos[ids])
let pull     = abs(@n.xdut.xopen.xcore.xmhu6.nsg13_hv_pmos[ids])

* readings at the end of each supply level
let settled   = 1e99
let copy_low  = 1e99
let pull_low  = 1e99
let copy_high = 1e99
let pull_high = 1e99
let copy_back = 1e99
let pull_back = 1e99
meas tran settled find r1_volts at=8u
meas tran copy_low find copy at=8u
meas tran pull_low find pull at=8u
meas tran copy_high find copy at=13u
meas tran pull_high find pull at=13u
meas tran copy_back find copy at=17.98u
meas tran pull_back find pull at=17.98u
print settled copy_low pull_low copy_high pull_high copy_back pull_back

* R1 and the start-up node after the first reading
let moved_pct = excursion_pct(time, r1_volts, settled, 8u)
let s_peak_v  = peak_after(time, v(xdut.xopen.xcore.s), 8u)
let ratio     = checked_hold_ratio(copy_low, pull_low, copy_high, pull_high, copy_back, pull_back, settled, moved_pct, tdie)
let fired     = branch_fired(ratio, s_peak_v)
print moved_pct s_peak_v
print ratio
print fired
.endc
.end
