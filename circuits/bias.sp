* ---------------------------------------------------------------------------
* bias.sp: enable buffer and PTAT buffer bias
* ---------------------------------------------------------------------------
.subckt bias vdd vss en en_i enb_i vbp vbpc ibp ibn run buf_en buf_enb hold_p hold_n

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

* run delay
* run rises at the start-up branch's first release, while the core current
* and the tap still overshoot (the tap reaches about 2.6 V at tt), and a
* buffer enabled then, with its input above its common-mode range, pulls a
* charged bus down. The buffer therefore waits until a copy of the core
* current has charged xdelayc, about 1.7 us from run at tt.
xrunbn   runb   run    vss    vss sg13_hv_nmos w=0.5u l=2u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u    $ light load on run
xrunbp   runb   run    vdd    vdd sg13_hv_pmos w=1u   l=2u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u    $ light load on run
xdelayp  late   vbp    vdd    vdd sg13_hv_pmos w=1u   l=8u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u    $ core unit scaled 1/28, 0.42 uA at 27 C
xdelayr  late   runb   vss    vss sg13_hv_nmos w=1u   l=1u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u    $ holds late at vss until run, discharges it at en low
xdelayc  late   vss    cap_cmim   w=20u  l=20u                                                      $ 0.6 pF, to the inverter threshold in about 1.7 us at tt
xlaten   lateb  late   vss    vss sg13_hv_nmos w=0.5u l=4u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u    $ long channel, little shoot-through on the slow ramp
xlatep   lateb  late   vdd    vdd sg13_hv_pmos w=1u   l=4u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u    $ long channel, little shoot-through on the slow ramp
xreadyn  ready  lateb  vss    vss sg13_hv_nmos w=0.5u l=1u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u    $ restores the edge
xreadyp  ready  lateb  vdd    vdd sg13_hv_pmos w=1u   l=1u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u    $ restores the edge
* The two inverter outputs carry 55 fF each. Edges of under a nanosecond
* there, in an otherwise settled stretch, stopped 4 of 100 cold mismatch
* samples with a timestep too small.
xlatec   lateb  vss    cap_cmim   w=6u   l=6u                                                        $ about 55 fF, edge of a few ns
xreadyc  ready  vss    cap_cmim   w=6u   l=6u                                                        $ about 55 fF, edge of a few ns

* buffer enable, en and the delayed run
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
* The divider runs only while en is high and the buffer is still held off.
* It takes its stop from buf_enb itself, so the buffer's plate switches are
* open before the levels fall back to vss. About 100 kOhm in all holds the
* plates' charging current, which flows through the nulling resistors, to
* about 30 uA, so zero_p stays within 0.3 V of vdd at the en edge.
xleveln1 levelb enable lower  vss sg13_hv_nmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u    $ NAND of en and buf_enb
xleveln2 lower  buf_enb vss   vss sg13_hv_nmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u    $ NAND of en and buf_enb
xlevelp1 levelb enable vdd    vdd sg13_hv_pmos w=1.2u l=0.5u as=0.408p ad=0.408p ps=3.08u  pd=3.08u    $ NAND of en and buf_enb
xlevelp2 levelb buf_enb vdd   vdd sg13_hv_pmos w=1.2u l=0.5u as=0.408p ad=0.408p ps=3.08u  pd=3.08u    $ NAND of en and buf_enb
xdivider top    levelb vdd    vdd sg13_hv_pmos w=10u  l=1u   as=3.4p   ad=3.4p   ps=20.68u pd=20.68u   $ about 1 kOhm on, 1 % of the divider; L = 1 um for leakage
xrupper  top    hold_p vss        rppd         w=0.5u l=188u                                               $ divider top, hold_p at 0.5 vdd, 1.5 to 1.8 V
xrmiddle hold_p hold_n vss        rppd         w=0.5u l=75u                                                $ divider middle, hold_n at 0.3 vdd, 0.9 to 1.08 V
xrlower  hold_n vss    vss        rppd         w=0.5u l=112u                                               $ divider bottom, holds the levels at vss while off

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
