* tsense kick bench: discharged 2 pF sampler joins the settled bus
.include ../circuits/tsense.sp
.include harness.inc
.include measures.inc

.param ton   = 2u
.param tkick = 10u
.csparam tkick = {tkick}

* host enable, 20 ns edge through 1 kOhm
ven    enh   0    pwl(0 0 {ton} 0 {ton+20n} {vdd})
ren    enh   en   1k

* bus wire
cwire  vout  0    10p

* sampler: 2 pF MIM behind a transmission gate, discharged
xcs    samp  0    cap_cmim w=36.5u l=36.5u
xsn    vout  sgn  samp 0   sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.7u pd=40.7u
xsp    vout  sgp  samp vdd sg13_hv_pmos w=40u l=0.4u  as=13.6p ad=13.6p ps=80.7u pd=80.7u
vsgn   sgn   0    pwl(0 0 {tkick} 0 {tkick+2n} {vdd})
vsgp   sgp   0    pwl(0 {vdd} {tkick} {vdd} {tkick+2n} 0)
.ic v(samp) = 0

.save v(vout) v(sgn) v(tdie) v(xdut.xopen.xcore.ra) v(xdut.xopen.xcore.q8) v(xdut.xopen.vtap)
.control
tran 2n 14u 0 5n
let last       = length(time) - 1
let tdie       = v(tdie)[0]
let vfinal     = v(vout)[last]
let line       = 4m * (tdie + 273.15)
let across     = v(xdut.xopen.xcore.ra)[last] - v(xdut.xopen.xcore.q8)[last]
let tap        = v(xdut.xopen.vtap)[last]
let recover_us = checked_settle_us(time, v(vout), vfinal, 1m, tkick, tdie, across, tap)
let dip_mv     = dip_below_mv(time, v(vout), vfinal, tkick)
print vfinal line across tap
print recover_us
print dip_mv

* waveforms for the datasheet, 2 ns apart from 0.1 us before the kick
let wave_from = tkick - 0.1u
let wave_to   = tkick + 1.1u
set waves     = $curplot
set wave_from = "$&wave_from"
set wave_to   = "$&wave_to"
setplot new
compose time start=$wave_from stop=$wave_to lin=601
setscale time
let gate  = interpolate({$waves}.v(sgn))
let vout  = interpolate({$waves}.v(vout))
let final = vout * 0 + {$waves}.vfinal
set wr_singlescale
set wr_vecnames
set numdgt = 7
wrdata kick_wave.dat gate vout final
.endc
.end
