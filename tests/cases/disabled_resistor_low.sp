* disabled case: 100 MOhm to ground, largest leakage at vdd
.csparam tstop = 40u
.include disabled_driver.inc
rload  out   0     100meg
.end
