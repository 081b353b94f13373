* known answer of the datasheet waveform files: en rises from 0 to 3.3 V
* between 2.00 and 2.02 us, vout approaches 1.2 V with tau = 1 us from 2 us
.param ton = 2u
.csparam ton = {ton}
ven    en    0 pwl(0 0 {ton} 0 {ton+20n} 3.3)
bvout  vout  0 v = 1.2 * (1 - exp(-max(time - 2u, 0) / 1u))
ren    en    0 1k
rvout  vout  0 1k
.control
tran 5n 12u 0 10n
let last = length(time) - 1
let line = 1.2006

* the wakeup bench's steps
let wave_from = ton - 0.2u
let wave_to   = time[last]
set waves     = $curplot
set wave_from = "$&wave_from"
set wave_to   = "$&wave_to"
setplot new
compose time start=$wave_from stop=$wave_to lin=511
setscale time
let en   = interpolate({$waves}.v(en))
let vout = interpolate({$waves}.v(vout))
let line = vout * 0 + {$waves}.line
set wr_singlescale
set wr_vecnames
set numdgt = 7
wrdata wakeup_wave.dat en vout line
.endc
.end
