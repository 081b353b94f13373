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

.save i(vsup)
.control
tran 10n 80u 0 20n
meas tran active_avg avg i(vsup) from=9u to=11u
meas tran off_avg avg i(vsup) from=70u to=80u
let active_ua = drawn_ua(active_avg)
let off_na    = drawn_na(off_avg)
print active_ua
print off_na
.endc
.end
