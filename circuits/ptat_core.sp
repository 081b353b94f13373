* ---------------------------------------------------------------------------
* ptat_core.sp: 8:64 npn PTAT core with cascode mirror
* ---------------------------------------------------------------------------
.subckt ptat_core vdd vss en enb vbp vbpc iout run

* ---------------------------------------------------------------------------
* Bipolar pair and R1
* ---------------------------------------------------------------------------
* Self-heating is off on every npn (selft=0). About 1 uW a unit gives 11 mK,
* and the model's thermal node returns NaN at zero current, which stalls the
* simulator in power-down and at steep edges.
* Q1, 1.46 uA a unit at 27 C
xq1_1  q1    q1    vss   vss   npn13G2 selft=0
xq1_2  q1    q1    vss   vss   npn13G2 selft=0
xq1_3  q1    q1    vss   vss   npn13G2 selft=0
xq1_4  q1    q1    vss   vss   npn13G2 selft=0
xq1_5  q1    q1    vss   vss   npn13G2 selft=0
xq1_6  q1    q1    vss   vss   npn13G2 selft=0
xq1_7  q1    q1    vss   vss   npn13G2 selft=0
xq1_8  q1    q1    vss   vss   npn13G2 selft=0

* Q8, 0.18 uA a unit at 27 C
xq8_1  q8    q8    vss   vss   npn13G2 selft=0
xq8_2  q8    q8    vss   vss   npn13G2 selft=0
xq8_3  q8    q8    vss   vss   npn13G2 selft=0
xq8_4  q8    q8    vss   vss   npn13G2 selft=0
xq8_5  q8    q8    vss   vss   npn13G2 selft=0
xq8_6  q8    q8    vss   vss   npn13G2 selft=0
xq8_7  q8    q8    vss   vss   npn13G2 selft=0
xq8_8  q8    q8    vss   vss   npn13G2 selft=0
xq8_9  q8    q8    vss   vss   npn13G2 selft=0
xq8_10 q8    q8    vss   vss   npn13G2 selft=0
xq8_11 q8    q8    vss   vss   npn13G2 selft=0
xq8_12 q8    q8    vss   vss   npn13G2 selft=0
xq8_13 q8    q8    vss   vss   npn13G2 selft=0
xq8_14 q8    q8    vss   vss   npn13G2 selft=0
xq8_15 q8    q8    vss   vss   npn13G2 selft=0
xq8_16 q8    q8    vss   vss   npn13G2 selft=0
xq8_17 q8    q8    vss   vss   npn13G2 selft=0
xq8_18 q8    q8    vss   vss   npn13G2 selft=0
xq8_19 q8    q8    vss   vss   npn13G2 selft=0
xq8_20 q8    q8    vss   vss   npn13G2 selft=0
xq8_21 q8    q8    vss   vss   npn13G2 selft=0
xq8_22 q8    q8    vss   vss   npn13G2 selft=0
xq8_23 q8    q8    vss   vss   npn13G2 selft=0
xq8_24 q8    q8    vss   vss   npn13G2 selft=0
xq8_25 q8    q8    vss   vss   npn13G2 selft=0
xq8_26 q8    q8    vss   vss   npn13G2 selft=0
xq8_27 q8    q8    vss   vss   npn13G2 selft=0
xq8_28 q8    q8    vss   vss   npn13G2 selft=0
xq8_29 q8    q8    vss   vss   npn13G2 selft=0
xq8_30 q8    q8    vss   vss   npn13G2 selft=0
xq8_31 q8    q8    vss   vss   npn13G2 selft=0
xq8_32 q8    q8    vss   vss   npn13G2 selft=0
xq8_33 q8    q8    vss   vss   npn13G2 selft=0
xq8_34 q8    q8    vss   vss   npn13G2 selft=0
xq8_35 q8    q8    vss   vss   npn13G2 selft=0
xq8_36 q8    q8    vss   vss   npn13G2 selft=0
xq8_37 q8    q8    vss   vss   npn13G2 selft=0
xq8_38 q8    q8    vss   vss   npn13G2 selft=0
xq8_39 q8    q8    vss   vss   npn13G2 selft=0
xq8_40 q8    q8    vss   vss   npn13G2 selft=0
xq8_41 q8    q8    vss   vss   npn13G2 selft=0
xq8_42 q8    q8    vss   vss   npn13G2 selft=0
xq8_43 q8    q8    vss   vss   npn13G2 selft=0
xq8_44 q8    q8    vss   vss   npn13G2 selft=0
xq8_45 q8    q8    vss   vss   npn13G2 selft=0
xq8_46 q8    q8    vss   vss   npn13G2 selft=0
xq8_47 q8    q8    vss   vss   npn13G2 selft=0
xq8_48 q8    q8    vss   vss   npn13G2 selft=0
xq8_49 q8    q8    vss   vss   npn13G2 selft=0
xq8_50 q8    q8    vss   vss   npn13G2 selft=0
xq8_51 q8    q8    vss   vss   npn13G2 selft=0
xq8_52 q8    q8    vss   vss   npn13G2 selft=0
xq8_53 q8    q8    vss   vss   npn13G2 selft=0
xq8_54 q8    q8    vss   vss   npn13G2 selft=0
xq8_55 q8    q8    vss   vss   npn13G2 selft=0
xq8_56 q8    q8    vss   vss   npn13G2 selft=0
xq8_57 q8    q8    vss   vss   npn13G2 selft=0
xq8_58 q8    q8    vss   vss   npn13G2 selft=0
xq8_59 q8    q8    vss   vss   npn13G2 selft=0
xq8_60 q8    q8    vss   vss   npn13G2 selft=0
xq8_61 q8    q8    vss   vss   npn13G2 selft=0
xq8_62 q8    q8    vss   vss   npn13G2 selft=0
xq8_63 q8    q8    vss   vss   npn13G2 selft=0
xq8_64 q8    q8    vss   vss   npn13G2 selft=0

xr1    ra    q8    vss   rppd         w=2u   l=36u                                                  $ 4.7 kOhm, long unit keeps head fraction near 1 %

* ---------------------------------------------------------------------------
* NMOS cascode pair
* ---------------------------------------------------------------------------
xmna   da    x     q1    vss   sg13_hv_nmos w=400u l=5u  ng=20 as=74.8p ad=68p   ps=447.5u pd=406.8u $ 2000 um2 for 0.2 mV at the sources, gm/ID 20
xmnb   db    x     ra    vss   sg13_hv_nmos w=400u l=5u  ng=20 as=74.8p ad=68p   ps=447.5u pd=406.8u $ matches xmna
xmnca  x     vbnc  da    vss   sg13_hv_nmos w=72u   l=2u   ng=6 as=16.32p ad=12.24p ps=98.72u pd=74.04u  $ 0.16 uA/um, Vdsat 0.10 to 0.18 V, leaves the pair 0.2 V
xmncb  vbpc  vbnc  db    vss   sg13_hv_nmos w=72u   l=2u   ng=6 as=16.32p ad=12.24p ps=98.72u pd=74.04u  $ matches xmnca, equal drains da and db

* ---------------------------------------------------------------------------
* PMOS cascode mirror and output branch
* ---------------------------------------------------------------------------
* xrc in the diode branch sets the cascode gate vbpc below vbp, so the PMOS
* cascodes need no bias branch of their own and follow the mirror at once. A
* separate replica branch of 2.5 uA recovered from the start-up over about
* 1 us, which held the core 10 % low well after the branch released.
xmpa   pa    vbp   vdd   vdd   sg13_hv_pmos w=28u  l=8u  ng=4  as=7.14p ad=4.76p ps=44.0u  pd=29.4u  $ gm/ID 4 at 0.41 uA/um, 0.12 % sigma
xmpca  x     vbpc  pa    vdd   sg13_hv_pmos w=28u  l=2u  ng=4  as=7.14p ad=4.76p ps=44.0u  pd=29.4u  $ gm/ID 8, low-voltage cascode
xmpb   pb    vbp   vdd   vdd   sg13_hv_pmos w=28u  l=8u  ng=4  as=7.14p ad=4.76p ps=44.0u  pd=29.4u  $ matches xmpa
xrc    vbp   vbpc  vss   rppd         w=1u   l=150u                                                 $ 39 kOhm, vbpc 0.35 to 0.62 V below vbp from -40 to 125 C, mirror Vds 0.38 to 0.5 V
xmpcb  vbp   vbpc  pb    vdd   sg13_hv_pmos w=28u  l=2u  ng=4  as=7.14p ad=4.76p ps=44.0u  pd=29.4u  $ matches xmpca

xmpo   po    vbp   vdd   vdd   sg13_hv_pmos w=28u  l=8u  ng=4  as=7.14p ad=4.76p ps=44.0u  pd=29.4u  $ 1:1 copy into the string
xmpco  iout  vbpc  po    vdd   sg13_hv_pmos w=28u  l=2u  ng=4  as=7.14p ad=4.76p ps=44.0u  pd=29.4u  $ matches xmpca

* ---------------------------------------------------------------------------
* NMOS cascode bias
* ---------------------------------------------------------------------------
xmpn   vbnc  vbp   vdd   vdd   sg13_hv_pmos w=6u   l=8u  ng=1  as=2.04p ad=2.04p ps=12.7u  pd=12.7u  $ 2.5 uA, 6/28 of a unit
xmnd   vbnc  vbnc  nbe   vss   sg13_hv_nmos w=3.6u  l=8u   ng=1 as=1.22p  ad=1.22p  ps=7.88u  pd=7.88u    $ sets da so that the pair keeps 120 mV of margin at slow_cold and the cascodes 100 mV at fast_hot
xqb    nbe   nbe   vss   vss   npn13G2 selft=0                                                       $ Vbe tracks q1

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* While s is high, xmsx drives x toward nf, the level of a replica of the Q1
* side 6 to 10 mV below x's operating value at the corners, and xmsp pulls vbp down to the
* level of a PMOS diode at a few per cent of the mirror's density, where the
* mirror starts to conduct. Both are followers that stop once the core's own
* current carries their node past the level, so the start-up never drives the
* core far above its operating current. The replica current is the difference
* of two resistor branches, about a Vgs over R, and moves little with vdd.
xmsx   vdd   gx    x     vss   sg13_hv_nmos w=18u  l=1u  ng=2  as=3.06p ad=3.06p ps=20.04u pd=20.04u $ 1.5 times xmrf, charges the pair gates in about 50 ns and injects under 4 % of the core current near the level
xmsc   vdd   s     vbnc  vss   sg13_hv_nmos w=1u   l=2u  ng=1  as=0.34p ad=0.34p ps=2.7u   pd=2.7u   $ lifts the NMOS cascode gates ahead of x, so xmsx sees its load at once
xmsp   vss   gp    vbp   vbp   sg13_hv_pmos w=8u   l=1u  ng=1  as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 4 times xmsf, takes vbp from vdd to the edge of conduction in about 50 ns

* replica current, only while s is high
xrs    vdd   rm    vss   rhigh w=0.5u l=23u                                                          $ 62 kOhm, with xrt about -1500 ppm/K so the replica keeps pace with the PTAT core
xrt    rm    rd    vss   rppd  w=0.5u l=54u                                                          $ 28 kOhm, 27 uA at tt with xrs
xru    vdd   rn    vss   rhigh w=0.5u l=23u                                                          $ matches xrs
xrv    rn    re    vss   rppd  w=0.5u l=54u                                                          $ matches xrt, 17 uA at tt with xru
xmsw   re    re    rf    vss   sg13_hv_nmos w=20u  l=1u  ng=2  as=3.4p  ad=3.4p  ps=21.36u pd=21.36u $ upper diode, matches xmsn
xmsy   rf    rf    rs    vss   sg13_hv_nmos w=20u  l=1u  ng=2  as=3.4p  ad=3.4p  ps=21.36u pd=21.36u $ lower diode, matches xmsn
xmsj   rd    rf    rs    vss   sg13_hv_nmos w=20u  l=1u  ng=2  as=3.4p  ad=3.4p  ps=21.36u pd=21.36u $ removes the second branch's current, so xmsn keeps 10 uA, about a Vgs over R
xmsn   rd    rd    rs    vss   sg13_hv_nmos w=20u  l=1u  ng=2  as=3.4p  ad=3.4p  ps=21.36u pd=21.36u $ diode of the difference current
xmsk   gp    rd    rs    vss   sg13_hv_nmos w=4u   l=1u  ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u  $ 1:5, 2 uA through the vbp replica
xmsb   rs    s     vss   vss   sg13_hv_nmos w=8u   l=1u  ng=1  as=2.72p ad=2.72p ps=16.68u pd=16.68u $ common source switch, every replica branch off while s is low

* vbp replica
xmsd   srcg  srcg  vdd   vdd   sg13_hv_pmos w=4u   l=1u  ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u  $ mirror replica at 4 to 8 % of the mirror's density, 0.25 to 0.5 V above vbp's operating value
xmsf   gp    gp    srcg  srcg  sg13_hv_pmos w=2u   l=1u  ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ replica of xmsp, own well
xmsu   srcg  s     vdd   vdd   sg13_hv_pmos w=1u   l=1u  ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ holds the replica at vdd while s is low
xmsv   gp    s     vdd   vdd   sg13_hv_pmos w=1u   l=1u  ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ turns xmsp off while s is low

* x replica
xmsm   gx    srcg  vdd   vdd   sg13_hv_pmos w=6u   l=1u  ng=1  as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 3 uA into the x replica, charges gx in about 50 ns
xmrf   gx    gx    nf    vss   sg13_hv_nmos w=12u  l=1u  ng=2  as=2.04p ad=2.04p ps=14.04u pd=14.04u $ replica of xmsx
xmrp   nf    nf    nr    vss   sg13_hv_nmos w=40u  l=1u  ng=4  as=6.8p  ad=5.1p  ps=43.4u  pd=32.55u $ pair replica, short channel for speed, width sets nf 6 to 10 mV below x at the corners
xqr1   nr    nr    vss   vss   npn13G2 selft=0                                                       $ Q1 unit replica, 1 uA
xqr2   nr    nr    vss   vss   npn13G2 selft=0                                                       $ Q1 unit replica, 1 uA
xqr3   nr    nr    vss   vss   npn13G2 selft=0                                                       $ Q1 unit replica, 1 uA
xmgr   gx    running vss vss   sg13_hv_nmos w=1u   l=1u  ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ turns xmsx off once the detector holds
xmge   gx    enb   vss   vss   sg13_hv_nmos w=1u   l=1u  ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ holds xmsx off in power-down

* ---------------------------------------------------------------------------
* Start-up detector
* ---------------------------------------------------------------------------
* The copy of the core current holds detect low against the pull-up. While
* the core carries no current the pull-up wins, detect rises and the trigger
* turns the branch on. The branch pulls vbp only to the edge of conduction,
* below the detector's threshold, so the copy reads the core's own current
* and the branch releases once the core carries it. The pull-up gates sit at
* vss, and in power-down xmdd holds detect at vdd, so
* the pull-up then carries no current. With enb on the pull-up gates and on
* the NOR device next to s, the enable edge pulled s 36 mV below vss and the
* simulator stalled in the npn units at -40 C.
xmhc   copymid vbp  vdd   vdd  sg13_hv_pmos w=7u   l=8u  ng=1  as=2.38p ad=2.38p ps=14.7u  pd=14.7u  $ quarter of a mirror unit, 2.1 to 4.3 uA over the corners
xmhcc  copy  vbpc  copymid vdd sg13_hv_pmos w=7u   l=2u  ng=1  as=2.38p ad=2.38p ps=14.7u  pd=14.7u  $ cascode at the mirror's density
xmhd   copy  copy  vss   vss   sg13_hv_nmos w=2u   l=4u  ng=1  as=0.68p ad=0.68p ps=4.7u   pd=4.7u   $ diode at about 1 V, leaves xmhcc saturated
xmhm   detect copy vss   vss   sg13_hv_nmos w=2u   l=4u  ng=1  as=0.68p ad=0.68p ps=4.7u   pd=4.7u   $ 1:1 with xmhd, holds detect low
xmhu1  pullmid1 vss vdd      vdd sg13_hv_pmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pull-up, six in series, 0.11 to 0.31 uA, a seventh of the copy or less
xmhu2  pullmid2 vss pullmid1 vdd sg13_hv_pmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pull-up, in series with xmhu1
xmhu3  pullmid3 vss pullmid2 vdd sg13_hv_pmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pull-up, in series with xmhu1
xmhu4  pullmid4 vss pullmid3 vdd sg13_hv_pmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pull-up, in series with xmhu1
xmhu5  pullmid5 vss pullmid4 vdd sg13_hv_pmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pull-up, in series with xmhu1
xmhu6  detect   vss pullmid5 vdd sg13_hv_pmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pull-up, in series with xmhu1

* Schmitt trigger: running is high while detect is held low. Below about
* 2 V of supply the core cannot run and the branch fires again and again.
* Without xcr the trigger's edges there stopped the supply ramp of the
* startup bench with a timestep too small at tt and slow_cold.
xmhtp1 trigp  detect vdd  vdd   sg13_hv_pmos w=1u   l=2u   as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 2 um long, with xcr slows the trigger's edges
xmhtp2 running detect trigp vdd sg13_hv_pmos w=1u   l=2u   as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 2 um long, with xcr slows the trigger's edges
xmhtn2 running detect trign vss sg13_hv_nmos w=0.5u l=2u   as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ 2 um long, with xcr slows the trigger's edges
xmhtn1 trign  detect vss  vss   sg13_hv_nmos w=0.5u l=2u   as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ 2 um long, with xcr slows the trigger's edges
xmhtfp trigp  running vss vdd   sg13_hv_pmos w=1u   l=2u   as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ feedback, sets the lower threshold
xmhtfn trign  running vdd vss   sg13_hv_nmos w=0.5u l=2u   as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ feedback, sets the upper threshold
xcr    running vss  cap_cmim     w=5u   l=5u                                                  $ about 40 fF, slows running to tens of ns

* s = NOR(running, enb). Its devices are long so that s swings in a few ns.
* Minimum-length devices moved s by 3 V in 0.3 ns, which coupled into x and
* stalled the simulator in the npn units at slow_cold and -40 C.
xmsnp1 snor  enb   vdd   vdd   sg13_hv_pmos w=1u   l=2u   as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ series pair, about 5 ns rise on the start-up gates
xmsnp2 s     running snor vdd   sg13_hv_pmos w=1u   l=2u   as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ series pair, about 5 ns rise on the start-up gates
xmsnn1 s     running vss  vss   sg13_hv_nmos w=0.5u l=4u   as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ releases the branch in about 3 ns
xmsnn2 s     enb   vss   vss   sg13_hv_nmos w=0.5u l=4u   as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ holds s low in power-down

* run = NOR(s, enb). It can pulse high for a few ns at the en edge before s
* rises, which the bias block's run delay ignores.
xmrnp1 rnor  s     vdd   vdd   sg13_hv_pmos w=2u   l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ one gate and 30 fF of wire
xmrnp2 run   enb   rnor  vdd   sg13_hv_pmos w=2u   l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ one gate and 30 fF of wire
xmrnn1 run   s     vss   vss   sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ one gate and 30 fF of wire
xmrnn2 run   enb   vss   vss   sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ holds run low in power-down

* ---------------------------------------------------------------------------
* Power-down switches
* ---------------------------------------------------------------------------
xmdp   vbp   en    vdd   vdd   sg13_hv_pmos w=2u   l=1u  ng=1  as=0.68p ad=0.68p ps=4.7u   pd=4.7u   $ long channel for leakage
xmdc   vbpc  en    vdd   vdd   sg13_hv_pmos w=2u   l=1u  ng=1  as=0.68p ad=0.68p ps=4.7u   pd=4.7u   $ long channel for leakage
xmdx   x     enb   vss   vss   sg13_hv_nmos w=2u   l=1u  ng=1  as=0.68p ad=0.68p ps=4.7u   pd=4.7u   $ long channel for leakage
xmdn   vbnc  enb   vss   vss   sg13_hv_nmos w=2u   l=1u  ng=1  as=0.68p ad=0.68p ps=4.7u   pd=4.7u   $ long channel for leakage
xmdd   detect en    vdd   vdd   sg13_hv_pmos w=1u   l=1u  ng=1  as=0.34p ad=0.34p ps=2.7u   pd=2.7u   $ detect starts high, so the branch fires at the enable edge
xmdh   copy  enb   vss   vss   sg13_hv_nmos w=1u   l=1u  ng=1  as=0.34p ad=0.34p ps=2.7u   pd=2.7u   $ keeps xmhm off against xmdd

* ---------------------------------------------------------------------------
* Wire load estimates
* ---------------------------------------------------------------------------
cwvbp  vbp   vss   50f                                                                                $ wire load estimate, route to bias
cwvbpc vbpc  vss   50f                                                                                $ wire load estimate, route to bias
cwiout iout  vss   20f                                                                                $ wire load estimate, route to string
cwx    x     vss   10f                                                                                $ wire load estimate

.ends ptat_core
