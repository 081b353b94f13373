* tsense loop bench: buffer loop gain broken at the feedback wire
.param cbus = 12p
.param code = 32
.include ../circuits/tsense.sp
.include measures.inc

* supply, en held high
vsup   vsrc  0    {vdd}
rsup   vsrc  vdd  1
ren    vsrc  en   1k

* static trim pins at code 32
vtrim  trh   0    {vdd}
vtrl   trl   0    0
rt5    trh   trim5 1k
rt4    trl   trim4 1k
rt3    trl   trim3 1k
rt2    trl   trim2 1k
rt1    trl   trim1 1k
rt0    trl   trim0 1k

* the macro with its loop open at the feedback wire
xdut    vdd 0 en trim5 trim4 trim3 trim2 trim1 trim0 vout inn tsense_open

* voltage injection in the feedback wire: inn is a gate, vout is low impedance
vinj   inn   vout dc 0 ac 1

* bus
cbus   vout  0    {cbus}

* die temperature as a node, for the core check
btemp  tdie  0    v = temper

.control
* Newton iteration from zero does not find the enabled operating point, since
* the core has a zero-current state. Take it from a pseudo-transient start-up.
optran 0 0 0 40n 15u 1u
op
let tdie        = v(tdie)
let across      = v(xdut.xcore.ra) - v(xdut.xcore.q8)
let wanted      = dvbe_volts(tdie)
let tap         = v(xdut.vtap)
let out         = v(vout)
let part_failed = part_fails(across, tdie, out, tap)
print across wanted out tap part_failed
set part_failed = "$&part_failed"
ac dec 40 1k 1g
.endc

* unity-gain frequency and phase margin of -v(vout)/v(inn)
.include loop_margin.inc

* loop gain and phase for the datasheet
.control
set wr_singlescale
set wr_vecnames
set numdgt = 7
wrdata loop_gain.dat loop_db loop_deg
.endc
.end
