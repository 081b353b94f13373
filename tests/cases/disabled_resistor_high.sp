* disabled case: 100 MOhm to a 3.3 V rail, largest leakage at 0 V
.csparam tstop = 40u
.include disabled_driver.inc
rload  out   rail  100meg
vrail  rail  0     3.3
.end
