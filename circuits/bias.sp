* ---------------------------------------------------------------------------
* bias.sp: enable buffer and PTAT buffer bias
* ---------------------------------------------------------------------------
.subckt bias vdd vss en en_i enb_i vbp vbpc ibp ibn run buf_en buf_enb hold_p hold_n vout

* enable buffer
xinputn  first  en     vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u    $ light load on the host pin
xinputp  first  en     vdd vdd sg13_hv_pmos w=1.2u l=0.5u as=0.408p ad=0.408p ps=3.08u  pd=3.08u    $ light load on the host pin
xsecondn enable first  vss vss sg13_hv_nmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u    $ taper, drives two stages
xsecondp enable first  vdd vdd sg13_hv_pmos w=2.5u l=0.5u as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u    $ taper, drives two stages
xdriven  enb_i  enable vss vss sg13_hv_nmos w=3u   l=2u   as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u    $ long channel for leakage, slows the 1 pF edge at ff and -40 C
xdrivep  enb_i  enable vdd vdd sg13_hv_pmos w=7u   l=2u   as=2.38p  ad=2.38p  ps=14.68u pd=14.68u   $ long channel for leakage, slows the 1 pF edge at ff and -40 C
xthirdn  second enable vss vss sg13_hv_nmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u    $ taper
xthirdp  second enable vdd vdd sg13_hv_pmos w=2.5u l=0.5u as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u    $ taper
xdrivebn en_i   second vss vss sg13_hv_nmos w=3u   l=2u   as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u    $ long channel for leakage, slows the 1 pF edge at ff and -40 C
xdrivebp en_i   second vdd vdd sg13_hv_pmos w=7u   l=2u   as=2.38p  ad=2.38p  ps=14.68u pd=14.68u   $ long channel for leakage, slows the 1 pF edge at ff and -40 C

* buffer enable on the core's state
* late charges only while run is high and a copy of the core current exceeds
* a threshold sink of 0.3 to 0.5 of it, so a dead or cycling core never
* brings late to the inverter. A re-fire (run low) discharges late and starts
* the count again. Once late crosses, the latch holds the buffer enabled until
* en falls, and xdelays stops the copy so that vbp sees no slow drift.
xrunbn   runb   run    vss    vss sg13_hv_nmos w=0.5u l=2u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u    $ light load on run
xrunbp   runb   run    vdd    vdd sg13_hv_pmos w=1u   l=2u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u    $ light load on run
xdelayp  copy   vbp    vdd    vdd sg13_hv_pmos w=4u   l=8u   as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u    $ core unit scaled 1/7, 1.7 uA at 27 C
xdelays  late   ready  copy   vdd sg13_hv_pmos w=2u   l=1u   as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u    $ open once the latch is set
xdelayk1 late   en_i   sink1  vss sg13_hv_nmos w=0.5u l=40u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u    $ threshold sink, six in series, 0.6 uA at tt
xdelayk2 sink1  en_i   sink2  vss sg13_hv_nmos w=0.5u l=40u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u    $ in series with xdelayk1
xdelayk3 sink2  en_i   sink3  vss sg13_hv_nmos w=0.5u l=40u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u    $ in series with xdelayk1
xdelayk4 sink3  en_i   sink4  vss sg13_hv_nmos w=0.5u l=40u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u    $ in series with xdelayk1
xdelayk5 sink4  en_i   sink5  vss sg13_hv_nmos w=0.5u l=40u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u    $ in series with xdelayk1
xdelayk6 sink5  en_i   vss    vss sg13_hv_nmos w=0.5u l=40u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u    $ in series with xdelayk1
xdelayr  late   runb   vss    vss sg13_hv_nmos w=1u   l=1u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u    $ holds late at vss until run, discharges it at a re-fire
xdelayc  late   vss    cap_cmim   w=3u   l=3u                                                        $ about 15 fF, to the inverter in 0.15 to 0.4 us from run, tap at least 95 % of final at -40 C
xlaten   lateb  late   vss    vss sg13_hv_nmos w=0.5u l=4u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u    $ long channel, little shoot-through on the slow ramp
xlatep   lateb  late   vdd    vdd sg13_hv_pmos w=1u   l=4u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u    $ long channel, little shoot-through on the slow ramp

* latch, set by late, cleared while en is low
xreadyn1 ready  lateb  readym vss sg13_hv_nmos w=1u   l=1u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u    $ NAND of lateb and keepb
xreadyn2 readym keepb  vss    vss sg13_hv_nmos w=1u   l=1u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u    $ NAND of lateb and keepb
xreadyp1 ready  lateb  vdd    vdd sg13_hv_pmos w=1u   l=1u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u    $ NAND of lateb and keepb
xreadyp2 ready  keepb  vdd    vdd sg13_hv_pmos w=1u   l=1u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u    $ NAND of lateb and keepb
xkeepn1  keepb  enable keepm  vss sg13_hv_nmos w=1u   l=1u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u    $ NAND of en and ready
xkeepn2  keepm  ready  vss    vss sg13_hv_nmos w=1u   l=1u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u    $ NAND of en and ready
xkeepp1  keepb  enable vdd    vdd sg13_hv_pmos w=1u   l=1u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u    $ NAND of en and ready, clears the latch while en is low
xkeepp2  keepb  ready  vdd    vdd sg13_hv_pmos w=1u   l=1u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u    $ NAND of en and ready
* lateb and ready carry 55 fF each. Edges of under a nanosecond there, in an
* otherwise settled stretch, stopped 4 of 100 cold mismatch samples with a
* timestep too small.
xlatec   lateb  vss    cap_cmim   w=6u   l=6u                                                        $ about 55 fF, edge of a few ns
xreadyc  ready  vss    cap_cmim   w=6u   l=6u                                                        $ about 55 fF, edge of a few ns

* buffer enable, en and the latch
xholdn1  hold   enable middle vss sg13_hv_nmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u    $ NAND of en and ready, stacked pair at twice the taper width
xholdn2  middle ready  vss    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u    $ NAND of en and ready
xholdp1  hold   enable vdd    vdd sg13_hv_pmos w=1.2u l=0.5u as=0.408p ad=0.408p ps=3.08u  pd=3.08u    $ NAND of en and ready
xholdp2  hold   ready  vdd    vdd sg13_hv_pmos w=1.2u l=0.5u as=0.408p ad=0.408p ps=3.08u  pd=3.08u    $ NAND of en and ready
xbufn    buf_en hold   vss    vss sg13_hv_nmos w=3u   l=2u   as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u    $ as xdriven, the buffer's switch gates
xbufp    buf_en hold   vdd    vdd sg13_hv_pmos w=7u   l=2u   as=2.38p  ad=2.38p  ps=14.68u pd=14.68u   $ as xdrivep, the buffer's switch gates
xreleasen release hold vss    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u    $ taper
xreleasep release hold vdd    vdd sg13_hv_pmos w=2.5u l=0.5u as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u    $ taper
xbufbn   buf_enb release vss  vss sg13_hv_nmos w=3u   l=2u   as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u    $ as xdriven, the buffer's switch gates
xbufbp   buf_enb release vdd  vdd sg13_hv_pmos w=7u   l=2u   as=2.38p  ad=2.38p  ps=14.68u pd=14.68u   $ as xdrivep, the buffer's switch gates

* Miller plate levels
* From the en edge until buf_enb falls, two unity-gain amplifiers copy vout
* onto hold_p and hold_n, so that the free plates already sit near the bus
* level when the bus-side switches close. The stop comes from buf_enb itself,
* so the buffer's plate switches open first. Each tail of about 22 uA is the
* whole charging current of its plate, which flows through the 6.2 kOhm
* nulling resistor and lifts zero_p less than 0.2 V above vdd.
* hold_p is held 0.1 to 0.3 V above a bus at 0.93 V and within 0.1 V of a
* bus at 1.59 V, by the body effect of xsensep less the drop on xoffsetp.
* Its small step down turns the output PMOS on early, which keeps the output
* NMOS from pulling a 0.93 V bus below 0.8 V at fast_hot.

* window, NAND of en and buf_enb
xleveln1 levelb   enable   lower    vss      sg13_hv_nmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u    $ NAND of en and buf_enb
xleveln2 lower    buf_enb  vss      vss      sg13_hv_nmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u    $ NAND of en and buf_enb
xlevelp1 levelb   enable   vdd      vdd      sg13_hv_pmos w=1.2u l=0.5u as=0.408p ad=0.408p ps=3.08u  pd=3.08u    $ NAND of en and buf_enb
xlevelp2 levelb   buf_enb  vdd      vdd      sg13_hv_pmos w=1.2u l=0.5u as=0.408p ad=0.408p ps=3.08u  pd=3.08u    $ NAND of en and buf_enb
xwindown level    levelb   vss      vss      sg13_hv_nmos w=0.5u l=0.5u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u    $ light load, drives two gates
xwindowp level    levelb   vdd      vdd      sg13_hv_pmos w=1.2u l=0.5u as=0.408p ad=0.408p ps=3.08u  pd=3.08u    $ light load, drives two gates

* tail reference
xbiasn   tailgate level    vss      vss      sg13_hv_nmos w=0.5u l=20u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u    $ 7.4 to 7.9 uA at Vgs = vdd over the corners, mobility and threshold shifts cancel
xbiasp   tailgate tailgate vdd      vdd      sg13_hv_pmos w=4u   l=1u   as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u    $ reference of the tails, 1:3
xbiasoff tailgate level    vdd      vdd      sg13_hv_pmos w=1u   l=1u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u    $ holds both tails off outside the window

* hold_p amplifier
xtailp   tail_p   tailgate vdd      vdd      sg13_hv_pmos w=12u  l=1u   as=4.08p  ad=4.08p  ps=24.68u pd=24.68u   $ 3 references, 22 uA, zero_p 0.17 V above vdd while the plate slews at 4 V/us
xsensep  mirror_p vout     tail_p   vdd      sg13_hv_pmos w=10u  l=0.5u as=3.4p   ad=3.4p   ps=20.68u pd=20.68u   $ 5 um2 of gate on the bus, body at vdd for an offset that falls as the bus rises
xoffsetp tail_p   feed_p   vss               rppd         w=0.5u l=36u                                               $ about 18 kOhm, 0.2 V at the 11 uA of a balanced pair
xfeedp   hold_p   hold_p   feed_p   feed_p   sg13_hv_pmos w=10u  l=0.5u as=3.4p   ad=3.4p   ps=20.68u pd=20.68u   $ same size as xsensep
xloadp   mirror_p mirror_p vss      vss      sg13_hv_nmos w=8u   l=1u   as=2.72p  ad=2.72p  ps=16.68u pd=16.68u   $ wide for a low Vgs, leaves the pair some Vds on a bus at 0 V
xsinkp   hold_p   mirror_p vss      vss      sg13_hv_nmos w=8u   l=1u   as=2.72p  ad=2.72p  ps=16.68u pd=16.68u   $ matches xloadp
xrclearp hold_p   clear_p  vss               rppd         w=0.5u l=190u                                              $ about 100 kOhm, the plate falls at 17 uA or less when en falls
xclearp  clear_p  levelb   vss      vss      sg13_hv_nmos w=0.5u l=0.5u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u    $ vss outside the window, small gate so that its charge stays behind xrclearp

* hold_n amplifier
xtailn   tail_n   tailgate vdd      vdd      sg13_hv_pmos w=12u  l=1u   as=4.08p  ad=4.08p  ps=24.68u pd=24.68u   $ as xtailp
xsensen  mirror_n vout     tail_n   tail_n   sg13_hv_pmos w=10u  l=0.5u as=3.4p   ad=3.4p   ps=20.68u pd=20.68u   $ 5 um2 of gate on the bus, body at its source so that hold_n follows the bus
xfeedn   hold_n   hold_n   tail_n   tail_n   sg13_hv_pmos w=10u  l=0.5u as=3.4p   ad=3.4p   ps=20.68u pd=20.68u   $ matches xsensen
xloadn   mirror_n mirror_n vss      vss      sg13_hv_nmos w=8u   l=1u   as=2.72p  ad=2.72p  ps=16.68u pd=16.68u   $ as xloadp
xsinkn   hold_n   mirror_n vss      vss      sg13_hv_nmos w=8u   l=1u   as=2.72p  ad=2.72p  ps=16.68u pd=16.68u   $ matches xloadn
xrclearn hold_n   clear_n  vss               rppd         w=0.5u l=190u                                              $ as xrclearp
xclearn  clear_n  levelb   vss      vss      sg13_hv_nmos w=0.5u l=0.5u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u    $ as xclearp

* ibp source
xunitp   sourcep   vbp   vdd       vdd sg13_hv_pmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u   $ core unit scaled 12/28, 5.0 uA at 27 C
xcascp   cascp     vbpc  sourcep   vdd sg13_hv_pmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u   $ core cascode scaled 12/28, same density
xswitchp ibp       enb_i cascp     vdd sg13_hv_pmos w=2u  l=1u as=0.68p ad=0.68p ps=4.68u  pd=4.68u    $ power switch, long channel for leakage

* ibn sink
xunitn   sourcen   vbp   vdd       vdd sg13_hv_pmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u   $ core unit scaled 12/28, 5.0 uA at 27 C
xcascn   cascn     vbpc  sourcen   vdd sg13_hv_pmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u   $ core cascode scaled 12/28, same density
xswitchn sinkgate  enb_i cascn     vdd sg13_hv_pmos w=2u  l=1u as=0.68p ad=0.68p ps=4.68u  pd=4.68u    $ power switch, long channel for leakage
xdiode   sinkgate  sinkgate vss    vss sg13_hv_nmos w=4u  l=4u as=1.36p ad=1.36p ps=8.68u  pd=8.68u    $ gm/ID 6 at 1.24 uA/um, small gate for wake-up
xsink    ibn       sinkgate vss    vss sg13_hv_nmos w=4u  l=4u as=1.36p ad=1.36p ps=8.68u  pd=8.68u    $ 1:1 with xdiode
xclamp   sinkgate  enb_i vss       vss sg13_hv_nmos w=1u  l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u    $ holds the sink off, minimum load when on

* wire load estimates
cwen     en_i      vss   30f   $ wire load estimate, enable line to every block
cwenb    enb_i     vss   30f   $ wire load estimate, enable line to every block
cwibp    ibp       vss   20f   $ wire load estimate, about 200 um to the buffer
cwibn    ibn       vss   20f   $ wire load estimate, about 200 um to the buffer
cwbufen  buf_en    vss   30f   $ wire load estimate, about 300 um to the buffer
cwbufenb buf_enb   vss   30f   $ wire load estimate, about 300 um to the buffer
cwholdp  hold_p    vss   20f   $ wire load estimate, about 200 um to the buffer
cwholdn  hold_n    vss   20f   $ wire load estimate, about 200 um to the buffer
.ends bias
