* known answer at 125 degC: 0.1 mV + kT/q ln(1.01) = 0.1 + 0.3414 mV
.include ../../benches/measures.inc
.temp 125
btemp tdie 0 v = temper
rtemp tdie 0 1k
.control
op
let q1_high = core_offset_mv(0.1m, 1.01u, 1u, v(tdie))
print q1_high
.endc
.end
