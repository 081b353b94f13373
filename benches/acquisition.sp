* tsense acquisition bench: a SAR's 2 pF sampler takes ten samples of the settled bus
.include ../circuits/tsense.sp
.include harness.inc
.include measures.inc

.param ton    = 2u
* The first conversion comes 12 us after the en edge. At slow_cold the output
* dips 0.7 mV about 6 us after the edge and is back within 0.01 mV only 8 us
* after it, so an earlier reference would not be the settled bus.
.param tfirst = 14u
.param rate   = 1meg
.param tacq   = 400n
.param period = {1/rate}
.param tstop  = {tfirst + 9*period + tacq + 50n}
.csparam tfirst = {tfirst}
.csparam period = {period}
.csparam tacq   = {tacq}
.csparam tstop  = {tstop}

* ---------------------------------------------------------------------------
* Host
* ---------------------------------------------------------------------------
* host enable, 20 ns edge through 1 kOhm
ven    enh   0    pwl(0 0 {ton} 0 {ton+20n} {vdd})
ren    enh   en   1k

* bus wire
cwire  vout  0    10p

* ---------------------------------------------------------------------------
* Sampler
* ---------------------------------------------------------------------------
* The transmission gate closes for tacq at the start of every period. The
* reset switch holds the capacitor at vss from 10 ns after the gate opens to
* 10 ns before it closes again, so each acquisition starts from 0 V.
xcs    samp  0    cap_cmim w=36.5u l=36.5u                                            $ 2 pF, the ADC's sampler
xsn    vout  sgn  samp 0   sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.7u pd=40.7u   $ as the kick bench
xsp    vout  sgp  samp vdd sg13_hv_pmos w=40u l=0.4u  as=13.6p ad=13.6p ps=80.7u pd=80.7u $ as the kick bench
xsr    samp  sgr  0    0   sg13_hv_nmos w=4u  l=0.45u as=1.4p ad=1.4p ps=8.7u pd=8.7u     $ empties 2 pF within the shortest conversion, 600 ns
vsgn   sgn   0    pulse(0 {vdd} {tfirst} 2n 2n {tacq-2n} {period})
vsgp   sgp   0    pulse({vdd} 0 {tfirst} 2n 2n {tacq-2n} {period})
vsgr   sgr   0    pulse({vdd} 0 {tfirst-12n} 2n 2n {tacq+20n} {period})
.ic v(samp) = 0

.save v(vout) v(samp) v(tdie) v(xdut.xopen.xcore.ra) v(xdut.xopen.xcore.q8) v(xdut.xopen.vtap)
.control
* no conversion time
* The reset switch needs the period less the acquisition time, and a SAR
* needs it to convert, so such a combination is refused rather than run.
if period - tacq lt 100n
  echo "Error: acquisition time $&tacq leaves no conversion time in a period of $&period"
  quit 1
end

* 20 ns steps
* The step limit is 20 ns, inside the 50 ns that crossing the buffer's delayed
* enable allows. At tt, 1 MS/s and 400 ns, 5 ns moved the figure by 0.016 mV,
* well inside the 0.12 mV that reltol resolves on the bus, and took 25 % longer.
tran 2n $&tstop 0 20n

* settled bus and the part's checks before the first conversion
let tdie = v(tdie)[0]
meas tran settled find v(vout) at=$&tfirst
let r1 = v(xdut.xopen.xcore.ra) - v(xdut.xopen.xcore.q8)
meas tran across  find r1 at=$&tfirst
meas tran tap     find v(xdut.xopen.vtap) at=$&tfirst
let spread    = spread_within(time, v(vout), tfirst - 1u, tfirst)
let spread_mv = spread * 1e3

* sampled value as each gate starts to fall, held value and residue
* The sample is read where the gate edge begins, because the charge that the
* opening switch then injects belongs to the ADC's own switch, not to the bus.
* The held value 10 ns later includes it and is printed beside the figure.
let samples  = vector(10) * 0 + 1e99
let helds    = vector(10) * 0 + 1e99
let residues = vector(10) * 0
let k = 0
while k lt 10
  let tclose = tfirst + k * period
  let topen  = tclose + tacq
  let theld  = topen + 10n
  let sampled = 1e99
  let held    = 1e99
  let residue = 1e99
  meas tran sampled find v(samp) at=$&topen
  meas tran held    find v(samp) at=$&theld
  meas tran residue find v(samp) at=$&tclose
  let samples[k]  = sampled
  let helds[k]    = held
  let residues[k] = residue
  let k = k + 1
end

let worst_mv   = checked_sample_mv(worst_sample_mv(samples, settled), settled, spread, tdie, across, tap)
let held_mv    = worst_sample_mv(helds, settled)
let residue_mv = vecmax(abs(residues)) * 1e3
print settled across tap spread_mv
print held_mv residue_mv
print worst_mv
.endc
.end
