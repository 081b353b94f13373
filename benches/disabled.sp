* tsense disabled bench: bus kick at disable, then leakage, capacitance and charge of the off output
.include ../circuits/tsense.sp
.include harness.inc
.include measures.inc
.include disabled.inc

.param ton   = 2u
.param toff  = 10u
.param tjoin = 12u
.param vbus0 = 0
.csparam vdd_v = {vdd}
.csparam vbus0_v = {vbus0}

* host enable, high from ton to toff, 20 ns edges through 1 kOhm
ven    enh   0     pwl(0 0 {ton} 0 {ton+20n} {vdd} {toff} {vdd} {toff+20n} 0)
ren    enh   en    1k

* ---------------------------------------------------------------------------
* Bus driver
* ---------------------------------------------------------------------------
* Another driver of the shared bus: a source through 1 kOhm and a kit
* transmission gate, which joins the bus at tjoin. It steps to 0 V, 1.6 V and
* vdd, then adds a 1 MHz sine of 0.5 V around 1.2 V for five periods, then
* swings the bus from 0 V to vdd and back in 1 us edges.
vdrv   level 0     pwl(0 0 16u 0 17u 1.6 20u 1.6 21u {vdd} 24u {vdd} 25u 1.2 31u 1.2 32u 0 34u 0 35u {vdd} 37u {vdd} 38u 0)
bsine  drv   level v = 0.5 * sin(2 * pi * 1e6 * time) * (u(time - 26e-6) - u(time - 31e-6))
rdrv   drv   drvr  1k
xdrvn  drvr  joinn bus 0   sg13_hv_nmos w=20u l=0.45u as=6.8p  ad=6.8p  ps=40.7u pd=40.7u
xdrvp  drvr  joinp bus vdd sg13_hv_pmos w=40u l=0.4u  as=13.6p ad=13.6p ps=80.7u pd=80.7u
vjoinn joinn 0     pwl(0 0 {tjoin} 0 {tjoin+2n} {vdd})
vjoinp joinp 0     pwl(0 {vdd} {tjoin} {vdd} {tjoin+2n} 0)

* bus: wire and sampler, floating at vbus0 until tjoin; vmeas reads the current into the macro
cwire  bus   0     10p
csamp  bus   0     2p
vmeas  bus   vout  0
.ic v(bus) = {vbus0} v(vout) = {vbus0}

.save v(vout) i(vmeas) i(vsup) v(xdut.xopen.vtap) v(xdut.xopen.xcore.ra) v(xdut.xopen.xcore.q8) v(tdie)
.control
tran 5n 40u 0 5n
linearize v(vout) vmeas#branch vsup#branch v(xdut.xopen.vtap) v(xdut.xopen.xcore.ra) v(xdut.xopen.xcore.q8) v(tdie)
let into = vmeas#branch

* the part works before it is disabled
let across = window_mean(v(xdut.xopen.xcore.ra) - v(xdut.xopen.xcore.q8), time, 9.8u, 9.9u)
let out    = window_mean(v(vout), time, 9.8u, 9.9u)
let tap    = window_mean(v(xdut.xopen.vtap), time, 9.8u, 9.9u)
let fails  = part_fails(across, v(tdie)[0], out, tap)
print across out tap fails

* records: bus moved by the supply ramp, supply peak after the en edge's
* own 20 ns, bus kick at disable
let ramp_mv = (window_mean(v(vout), time, 1.8u, 1.9u) - vbus0_v) * 1e3
let enable_peak_ua = window_peak(-vsup#branch, time, 2.05u, 4u) * 1e6
let kick_mv = (window_mean(v(vout), time, 11.9u, 12u) - out) * 1e3

* leakage at 0 V, 1.6 V and vdd
let leak_low_na  = window_mean(into, time, 15u, 16u) * 1e9
let leak_mid_na  = window_mean(into, time, 19u, 20u) * 1e9
let leak_high_na = window_mean(into, time, 23u, 24u) * 1e9
print leak_low_na leak_mid_na leak_high_na

* capacitance at 1 MHz over four periods
let cap_pf = capacitance_pf(into, v(vout), time, 1e6, 27u, 31u)

* charge of the swing up and down, per volt
let up_pc   = window_charge_pc(into, time, 33u, 37u)
let down_pc = window_charge_pc(into, time, 37u, 40u)
print up_pc down_pc

* a part that does not work prints failing figures
let leak_na  = largest_of(leak_low_na, leak_mid_na, leak_high_na) * (1 - fails) + 1000 * fails
let cap_pf   = cap_pf * (1 - fails) + 1000 * fails
let swing_pf = largest_of(up_pc, down_pc, 0) / vdd_v * (1 - fails) + 1000 * fails
let kick_mv  = kick_mv * (1 - fails) + 1000 * fails
print ramp_mv
print enable_peak_ua
print kick_mv
print leak_na
print cap_pf
print swing_pf
.endc
.end
