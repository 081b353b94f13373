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

* ---------------------------------------------------------------------------
* Nets checked against the rails
* ---------------------------------------------------------------------------
* The same nets as in the charged_wakeup bench: every net that the buffer's
* extraction keeps by name, the bias lines and the enable lines.
.save v(vout) v(en) v(vdd) v(tdie) v(xdut.xopen.xcore.ra) v(xdut.xopen.xcore.q8) v(xdut.xopen.vtap)
.save v(xdut.xopen.xbuf.casp_l) v(xdut.xopen.xbuf.casp_r) v(xdut.xopen.xbuf.float_l)
.save v(xdut.xopen.xbuf.fold_l) v(xdut.xopen.xbuf.fold_r) v(xdut.xopen.xbuf.gate_n)
.save v(xdut.xopen.xbuf.gate_p) v(xdut.xopen.xbuf.mirror) v(xdut.xopen.xbuf.plate_n)
.save v(xdut.xopen.xbuf.plate_p) v(xdut.xopen.xbuf.replica_n) v(xdut.xopen.xbuf.replica_p)
.save v(xdut.xopen.xbuf.stack_n) v(xdut.xopen.xbuf.stack_p) v(xdut.xopen.xbuf.tail)
.save v(xdut.xopen.xbuf.vab_n) v(xdut.xopen.xbuf.vab_p) v(xdut.xopen.xbuf.vnc)
.save v(xdut.xopen.xbuf.vpc) v(xdut.xopen.xbuf.zero_n) v(xdut.xopen.xbuf.zero_p)
.save v(xdut.xopen.ibp) v(xdut.xopen.ibn) v(xdut.xopen.buf_en) v(xdut.xopen.buf_enb) v(xdut.xopen.en_i) v(xdut.xopen.enb_i)
.save v(xdut.xopen.hold_p) v(xdut.xopen.hold_n)
.control
tran 5n 12u 0 10n
let last         = length(time) - 1
let tdie         = v(tdie)[0]
let vfinal       = v(vout)[last]
let line         = 4m * (tdie + 273.15)
let across       = v(xdut.xopen.xcore.ra)[last] - v(xdut.xopen.xcore.q8)[last]
let tap          = v(xdut.xopen.vtap)[last]

* worst excursions beyond the rails from the en edge on
let above_vdd_v = -1000
let below_vss_v = -1000
foreach net xbuf.casp_l xbuf.casp_r xbuf.float_l xbuf.fold_l xbuf.fold_r xbuf.gate_n xbuf.gate_p xbuf.mirror xbuf.plate_n xbuf.plate_p xbuf.replica_n xbuf.replica_p xbuf.stack_n xbuf.stack_p xbuf.tail xbuf.vab_n xbuf.vab_p xbuf.vnc xbuf.vpc xbuf.zero_n xbuf.zero_p vtap ibp ibn buf_en buf_enb hold_p hold_n en_i enb_i
  let above_vdd_v = worse_of(above_vdd_v, above_after(time, v(xdut.xopen.$net), v(vdd), ton))
  let below_vss_v = worse_of(below_vss_v, below_after(time, v(xdut.xopen.$net), ton))
end
let above_vdd_v = worse_of(above_vdd_v, above_after(time, v(vout), v(vdd), ton))
let below_vss_v = worse_of(below_vss_v, below_after(time, v(vout), ton))

* settling from a bus at 0 V, with the charged-bus rail and ceiling checks
let peak_v       = peak_after(time, v(vout), ton)
let overshoot_mv = (peak_v - vfinal) * 1e3
let wake_us      = checked_settle_us(time, v(vout), vfinal, 2m, ton, tdie, across, tap)
let settle_us    = charged_settle_us(wake_us, above_vdd_v, below_vss_v, 0.8, peak_v)
print vfinal line across tap
print above_vdd_v below_vss_v peak_v overshoot_mv
print settle_us

* start-up overshoot: peak of the voltage across R1 over its final value
let r1_volts     = v(xdut.xopen.xcore.ra) - v(xdut.xopen.xcore.q8)
let r1_peak_v    = peak_after(time, r1_volts, ton)
let r1_peak      = checked(r1_peak_v / (across + 1e-12 * (across eq 0)), settle_fails(vfinal, tdie, across, tap), 1000)
print r1_peak_v r1_peak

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
