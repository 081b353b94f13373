* known answer: 0.1 mV at the sources and a 1 % branch ratio, both ways round,
* at 27 degC: 0.1 mV +- kT/q ln(1.01) = 0.1 +- 0.2574 mV
.include ../../benches/measures.inc
btemp tdie 0 v = temper
rtemp tdie 0 1k
.control
op
let tdie      = v(tdie)
let q1_high   = core_offset_mv(0.1m, 1.01u, 1u, tdie)
let r1_high   = core_offset_mv(0.1m, 1u, 1.01u, tdie)
let equal     = core_offset_mv(-0.2m, 5u, 5u, tdie)
print q1_high r1_high equal
.endc
.end
