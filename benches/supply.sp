* tsense supply bench: active current, then power-down with the bus at 0 V
.include ../circuits/tsense.sp
.include harness.inc
.include measures.inc

.param ton   = 2u
.param toff  = 12u
.param thold = 13u

* host enable, high from ton to toff
ven    enh   0    pwl(0 0 {ton} 0 {ton+20n} {vdd} {toff} {vdd} {toff+20n} 0)
ren    enh   en   1k

* bus: wire and sampler
cwire  vout  0    10p
csamp  vout  0    2p

* another driver holds the bus at 0 V once the macro is off
shold  vout  0    hold 0 bushold
vhold  hold  0    pwl(0 0 {thold} 0 {thold+20n} 1)
.model bushold sw vt=0.5 vh=0.1 ron=10 roff=1e13

.save i(vsup) v(tdie) v(vout) v(xdut.xopen.xcore.ra) v(xdut.xopen.xcore.q8) v(xdut.xopen.vtap)
.control
tran 10n 80u 0 20n

* operating state at the end of the active window
let tdie       = v(tdie)[0]
let r1_volts   = v(xdut.xopen.xcore.ra) - v(xdut.xopen.xcore.q8)
let across     = 1e99
let out        = 1e99
let tap        = 1e99
meas tran across find r1_volts at=11u
meas tran out find v(vout) at=11u
meas tran tap find v(xdut.xopen.vtap) at=11u
print across out tap

* currents, 1000 uA and 1000 nA for a part that fails or a measure that found nothing
let active_avg = 1e99
let off_avg    = 1e99
meas tran active_avg avg i(vsup) from=9u to=11u
meas tran off_avg avg i(vsup) from=70u to=80u
let active_avg = reached(time, active_avg, 11u)
let off_avg    = reached(time, off_avg, 80u)
let active_ua  = checked_ua(active_avg, across, tdie, out, tap)
let off_na     = checked_na(off_avg, across, tdie, out, tap)
print active_ua
print off_na
.endc
.end
