* buffer_loop bench: the buffer alone, loop broken at inn
.param cbus = 10p
.include measures.inc

* ---------------------------------------------------------------------------
* Supply, enable and input
* ---------------------------------------------------------------------------
vsup   vsrc   0     {vdd}
rsup   vsrc   vdd   1
ven    enh    0     {vdd}
ren    enh    en    1k
renb   0      enb   1k
vin    inh    0     1.2
rin    inh    inp   10k

* ---------------------------------------------------------------------------
* Bias currents with a finite output resistance
* ---------------------------------------------------------------------------
iibp   vdd    ibp   5u
ribp   vdd    ibp   10meg
iibn   ibn    0     5u
ribn   ibn    0     10meg

* ---------------------------------------------------------------------------
* Buffer, injection and bus
* ---------------------------------------------------------------------------
xdut   vdd 0 inp inn vout en enb ibp ibn 0 0 en enb buffer

* voltage injection in the feedback wire: inn is a gate, vout is low impedance
vinj   inn    vout  dc 0 ac 1
cbus   vout   0     {cbus}

.control
* operating point from a pseudo-transient start, as in the macro's loop bench
optran 0 0 0 20n 15u 0
op
let out         = v(vout)
let tap         = v(inp)
let part_failed = off_follow(out, tap)
print out tap part_failed
set part_failed = "$&part_failed"
ac dec 40 1k 1g
.endc

* unity-gain frequency and phase margin of -v(vout)/v(inn)
.include loop_margin.inc
.end
