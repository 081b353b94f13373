* known answer: dVbe of the 1:8 pair at 27 and 125 degC, and the 20 % window
.include ../../benches/measures.inc
.control
let dvbe_27_mv  = dvbe_volts(27) * 1e3
let dvbe_125_mv = dvbe_volts(125) * 1e3
let inside_low  = off_ptat(0.85 * dvbe_volts(27), 27)
let inside_high = off_ptat(1.15 * dvbe_volts(27), 27)
let outside_low = off_ptat(0.75 * dvbe_volts(27), 27)
let outside_high = off_ptat(1.25 * dvbe_volts(27), 27)
let dead        = off_ptat(0, 27)
print dvbe_27_mv dvbe_125_mv inside_low inside_high outside_low outside_high dead
.endc
.end
