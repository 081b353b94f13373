* tsense wakeup bench: en edge to output within 0.5 degC, bus from 0 V
.include ../circuits/tsense.sp
.include harness.inc
.include measures.inc

.param ton   = 2u
.param tstop = 12u
.csparam ton = {ton}

* host enable, 20 ns edge through 1 kOhm
ven    enh   0    pwl(0 0 {ton} 0 {ton+20n} {vdd})
ren    enh   en   1k

* bus: wire and sampler
cwire  vout  0    10p
csamp  vout  0    2p

* The bus is held at 0 V until the en edge, because the disabled macro's own
* power-up would otherwise pre-charge it towards its final value.
xhold  vout  hold 0    0    sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.7u pd=20.7u $ bus within 1 uV of 0 V at the edge at every corner
vhold  hold  0    pwl(0 {vdd} {ton} {vdd} {ton+20n} 0)

.save v(vout) v(en) v(tdie) v(xdut.xopen.xcore.ra) v(xdut.xopen.xcore.q8) v(xdut.xopen.vtap)
.control
tran 5n 12u 0 10n
let last         = length(time) - 1
let tdie         = v(tdie)[0]
let vfinal       = v(vout)[last]
let line         = 4m * (tdie + 273.15)
let across       = v(xdut.xopen.xcore.ra)[last] - v(xdut.xopen.xcore.q8)[last]
let tap          = v(xdut.xopen.vtap)[last]
let settle_us    = checked_settle_us(time, v(vout), vfinal, 2m, ton, tdie, across, tap)
let peak_v       = peak_after(time, v(vout), ton)
let overshoot_mv = (peak_v - vfinal) * 1e3
print vfinal line across tap
print settle_us
print peak_v overshoot_mv

* waveforms for the datasheet, 20 ns apart from 0.2 us before the en edge
let wave_from = ton - 0.2u
let wave_to   = time[last]
set waves     = $curplot
set wave_from = "$&wave_from"
set wave_to   = "$&wave_to"
setplot new
compose time start=$wave_from stop=$wave_to lin=511
setscale time
let en   = interpolate({$waves}.v(en))
let vout = interpolate({$waves}.v(vout))
let line = vout * 0 + {$waves}.line
set wr_singlescale
set wr_vecnames
set numdgt = 7
wrdata wakeup_wave.dat en vout line
.endc
.end
