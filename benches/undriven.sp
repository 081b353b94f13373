* tsense undriven bench: en edge onto a bus charged to {vbus}, 20 us
.include ../circuits/tsense.sp
.include harness.inc
.include measures.inc

.param vbus  = 1.2
.param ton   = 2u
.csparam ton = {ton}
.csparam vbus = {vbus}

* host enable, 20 ns edge through 1 kOhm
ven    enh   0    pwl(0 0 {ton} 0 {ton+20n} {vdd})
ren    enh   en   1k

* bus: wire and sampler
cwire  vout  0    10p
csamp  vout  0    2p

* Another driver holds the bus at vbus until the en edge and then lets go.
vbus   drive 0    {vbus}
xhold  vout  hold drive 0 sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.7u pd=20.7u $ bus within 1 uV of vbus at the edge at every corner
vhold  hold  0    pwl(0 {vdd} {ton} {vdd} {ton+20n} 0)

.save v(vout) v(vdd) v(xdut.xopen.buf_en) v(xdut.xopen.run) v(xdut.xopen.xcore.s) v(xdut.xopen.vtap)
.control
tran 10n 22u 0 20n
let bus_low_v   = low_after(time, v(vout), ton)
let bus_high_v  = peak_after(time, v(vout), ton)
let drift_mv    = worse_of(abs(bus_low_v - vbus), abs(bus_high_v - vbus)) * 1e3
let buf_en_v    = peak_after(time, v(xdut.xopen.buf_en), ton)
let run_v       = peak_after(time, v(xdut.xopen.run), ton + 50n)
let s_low_v     = low_after(time, v(xdut.xopen.xcore.s), ton + 50n)
let tap_high_v  = peak_after(time, v(xdut.xopen.vtap), ton)
print bus_low_v bus_high_v drift_mv
print buf_en_v run_v s_low_v tap_high_v
.endc
.end
