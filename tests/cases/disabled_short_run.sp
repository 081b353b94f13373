* disabled case: the run ends before the measurement windows
.csparam tstop = 20u
.include disabled_driver.inc
cload  out   0     0.5p
.end
