* tsense buffer_offset bench: buffer alone in unity gain at 1.2 V
.include measures.inc
.param ton = 2u

* supply and input
vsup   vsrc  0    dc {vdd} pwl(0 0 1u {vdd})
rsup   vsrc  vdd  1
vin    inh   0    1.2
rin    inh   inp  10k

* bias currents as the bias block gives them
iibp   vdd   ibp  5u
iibn   ibn   0    5u

* enable pair
ven    en    0    pwl(0 0 {ton} 0 {ton+20n} {vdd})
venb   enb   0    pwl(0 {vdd} {ton} {vdd} {ton+20n} 0)

xbuf   vdd 0 inp out out en enb ibp ibn buffer

* bus: wire and sampler
cwire  out   0    10p
csamp  out   0    2p

.save v(out) v(inp)
.control
tran 10n 10u 0 20n
let last      = length(time) - 1
let offset_mv = buffer_offset_mv(v(out)[last], v(inp)[last])
print offset_mv
.endc
.end
