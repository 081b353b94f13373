* disabled case: 0.5 pF to ground
.csparam tstop = 40u
.include disabled_driver.inc
cload  out   0     0.5p
.end
