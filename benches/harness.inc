* ---------------------------------------------------------------------------
* harness.inc: host supply, trim pins and the macro
* ---------------------------------------------------------------------------
.param tramp  = 1u
.param ramp   = 1
.param code   = 32
.param bit5   = {floor(code/32)}
.param bit4   = {floor(code/16) - 2*floor(code/32)}
.param bit3   = {floor(code/8)  - 2*floor(code/16)}
.param bit2   = {floor(code/4)  - 2*floor(code/8)}
.param bit1   = {floor(code/2)  - 2*floor(code/4)}
.param bit0   = {code - 2*floor(code/2)}

* host supply with its source impedance
* The ramp is given in ten straight pieces, whose corners are breakpoints
* where ngspice cuts its step, so that a bench with a long step limit still
* crosses the ramp in short steps.
vsup   vsrc   0     dc {vdd} pwl(0 {vdd*(1-ramp)}
+                   {0.1*tramp} {vdd*(1-0.9*ramp)} {0.2*tramp} {vdd*(1-0.8*ramp)}
+                   {0.3*tramp} {vdd*(1-0.7*ramp)} {0.4*tramp} {vdd*(1-0.6*ramp)}
+                   {0.5*tramp} {vdd*(1-0.5*ramp)} {0.6*tramp} {vdd*(1-0.4*ramp)}
+                   {0.7*tramp} {vdd*(1-0.3*ramp)} {0.8*tramp} {vdd*(1-0.2*ramp)}
+                   {0.9*tramp} {vdd*(1-0.1*ramp)} {tramp} {vdd})
rsup   vsrc   vddl  1
lsup   vddl   vdd   2n

* static trim pins
vtrim5 tr5h   0     {vdd*bit5}
vtrim4 tr4h   0     {vdd*bit4}
vtrim3 tr3h   0     {vdd*bit3}
vtrim2 tr2h   0     {vdd*bit2}
vtrim1 tr1h   0     {vdd*bit1}
vtrim0 tr0h   0     {vdd*bit0}
rtrim5 tr5h   trim5 1k
rtrim4 tr4h   trim4 1k
rtrim3 tr3h   trim3 1k
rtrim2 tr2h   trim2 1k
rtrim1 tr1h   trim1 1k
rtrim0 tr0h   trim0 1k

* die temperature as a node, for the line check
btemp  tdie   0     v = temper

* macro
xdut   vdd 0 en trim5 trim4 trim3 trim2 trim1 trim0 vout tsense
