* tsense hold bench: start-up detector of the core and bias through supply moves
.include measures.inc

.param ton    = 2u
.param tlow   = 8u
.param thigh  = 13u
.param tback  = 18u

* ---------------------------------------------------------------------------
* Host
* ---------------------------------------------------------------------------
* The supply rises from 0 V in 1 us with en low, the blocks are enabled at
* 3.0 V, and the supply moves to 3.6 V and back in 1 us each. The corner's
* own vdd is not used, because the row holds the whole supply range.
vsup   vsrc   0     pwl(0 0 1u 3.0 {tlow} 3.0 {tlow+1u} 3.6 {thigh} 3.6 {thigh+1u} 3.0)
rsup   vsrc   vddl  1
lsup   vddl   vdd   2n

* host enable, 20 ns edge through 1 kOhm
ven    enh    0     pwl(0 0 {ton} 0 {ton+20n} 3.0 {tlow} 3.0 {tlow+1u} 3.6 {thigh} 3.6 {thigh+1u} 3.0)
ren    enh    en    1k

* die temperature as a node
btemp  tdie   0     v = temper

* ---------------------------------------------------------------------------
* Blocks, wired as in tsense_open
* ---------------------------------------------------------------------------
xbias  vdd 0 en en_i enb_i vbp vbpc ibp ibn run buf_en buf_enb hold_p hold_n 0 bias
xcore  vdd 0 en_i enb_i vbp vbpc iout run          ptat_core
cw_en  en_i   0     40f
cw_enb enb_i  0     40f
cw_run run    0     30f

* the buffer's enable gates, which slow the enable edges as in the macro
cl_en  en_i   0     1p
cl_enb enb_i  0     1p
cl_ben buf_en 0     1p
cl_bnb buf_enb 0    1p

* the Miller capacitors behind the plate clamps
cl_hp  hold_p 0     5p
cl_hn  hold_n 0     5p

* the string as one rppd of its 477 units, about 109 kOhm
xload  iout   0     0     rppd  w=2u l=840u

* the buffer's bias lines end in resistors near their working levels
rbp    ibp    0     100k
rbn    ibn    vdd   100k

.save v(tdie) v(xcore.ra) v(xcore.q8) v(xcore.s) v(run)
.save @n.xcore.xmhc.nsg13_hv_pmos[ids] @n.xcore.xmhu6.nsg13_hv_pmos[ids]
.save @n.xcore.xmsx.nsg13_hv_nmos[ids] @n.xcore.xmsc.nsg13_hv_nmos[ids] @n.xcore.xmsp.nsg13_hv_pmos[ids]
.control
tran 10n 18u 0 20n
let tdie     = v(tdie)[0]
let r1_volts = v(xcore.ra) - v(xcore.q8)
let copy     = abs(@n.xcore.xmhc.nsg13_hv_pmos[ids])
let pull     = abs(@n.xcore.xmhu6.nsg13_hv_pmos[ids])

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

* R1 after the first reading, and the start-up residual at the end
let moved_pct   = excursion_pct(time, r1_volts, settled, 8u)
let last        = length(time) - 1
let residual_na = (abs(@n.xcore.xmsx.nsg13_hv_nmos[ids][last]) + abs(@n.xcore.xmsc.nsg13_hv_nmos[ids][last]) + abs(@n.xcore.xmsp.nsg13_hv_pmos[ids][last])) * 1e9
let run_v       = v(run)[last]
print moved_pct residual_na run_v
let ratio = checked_hold_ratio(copy_low, pull_low, copy_high, pull_high, copy_back, pull_back, settled, moved_pct, tdie)
print ratio
.endc
.end
