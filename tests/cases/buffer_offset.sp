* known answer: an output 1.5 mV above its input, and 0.7 mV below it
.include ../../benches/measures.inc
.control
let above_mv = buffer_offset_mv(1.2015, 1.2)
let below_mv = buffer_offset_mv(1.1993, 1.2)
print above_mv below_mv
.endc
.end
