* ---------------------------------------------------------------------------
* disabled_driver.inc: the disabled bench's bus driver on a known load
* ---------------------------------------------------------------------------
.include ../../benches/disabled.inc

vdrv   level 0     pwl(0 0 16u 0 17u 1.6 20u 1.6 21u 3.3 24u 3.3 25u 1.2 31u 1.2 32u 0 34u 0 35u 3.3 37u 3.3 38u 0)
bsine  drv   level v = 0.5 * sin(2 * pi * 1e6 * time) * (u(time - 26e-6) - u(time - 31e-6))
rdrv   drv   bus   1k
vmeas  bus   out   0

.control
tran 5n $&tstop 0 5n
linearize v(out) vmeas#branch
let into = vmeas#branch
let leak_low_na  = window_mean(into, time, 15u, 16u) * 1e9
let leak_mid_na  = window_mean(into, time, 19u, 20u) * 1e9
let leak_high_na = window_mean(into, time, 23u, 24u) * 1e9
let leak_na      = largest_of(leak_low_na, leak_mid_na, leak_high_na)
let cap_pf       = capacitance_pf(into, v(out), time, 1e6, 27u, 31u)
let up_pc        = window_charge_pc(into, time, 33u, 37u)
let down_pc      = window_charge_pc(into, time, 37u, 40u)
let swing_pf     = largest_of(up_pc, down_pc, 0) / 3.3
let sine_peak_ua = window_peak(into, time, 27u, 31u) * 1e6
let ramp_peak_ua = window_peak(into, time, 16u, 18u) * 1e6
print leak_low_na leak_mid_na leak_high_na
print leak_na
print cap_pf
print up_pc down_pc
print swing_pf
print sine_peak_ua ramp_peak_ua
.endc
