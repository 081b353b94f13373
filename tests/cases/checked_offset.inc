* ---------------------------------------------------------------------------
* checked_offset.inc: offsets of working and failing parts, for two seeds
* ---------------------------------------------------------------------------
.include ../../benches/measures.inc
rload load 0 1k
.control
let dvbe = dvbe_volts(27)

* working parts: 0.1 mV + kT/q ln(1.01) at 27 degC, and 1.5 mV
let core_good_mv   = checked_core_offset_mv(0.1m, 1.01u, 1u, 27, dvbe, 1.2, 1.2)
let buffer_good_mv = checked_buffer_offset_mv(1.2015, 1.2, dvbe, 27)

* dead core with no current in either branch
let core_dead_mv   = checked_core_offset_mv(0.1m, 0, 0, 27, 0.1p, 1.2, 1.2)
let buffer_dead_mv = checked_buffer_offset_mv(1.2015, 1.2, 0.1p, 27)

* output 11 mV above and below its tap
let core_apart_mv  = checked_core_offset_mv(0.1m, 1.01u, 1u, 27, dvbe, 1.211, 1.2)
let buffer_high_mv = checked_buffer_offset_mv(1.211, 1.2, dvbe, 27)
let buffer_low_mv  = checked_buffer_offset_mv(1.189, 1.2, dvbe, 27)
print core_good_mv buffer_good_mv core_dead_mv buffer_dead_mv core_apart_mv buffer_high_mv buffer_low_mv
.endc
