* ---------------------------------------------------------------------------
* buffer.sp: two-stage class-AB unity-gain output buffer
* ---------------------------------------------------------------------------
.subckt buffer vdd vss inp inn out en enb ibp ibn hold_p hold_n bias_en bias_enb

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

* reference diodes
xnref  ibp     ibp     vss     vss     sg13_hv_nmos w=15u   l=8u   ng=3 as=3.4p   ad=3.4p   ps=21.36u pd=21.36u  $ 5 uA unit at the sink density
xpref  ibn     ibn     vdd     vdd     sg13_hv_pmos w=22u   l=2u   ng=2 as=7.48p  ad=3.74p  ps=45.36u pd=22.68u  $ 5 uA unit, gm/ID 10 at L=2

* NMOS cascode gate
xpnc   vnc     ibn     vdd     vdd     sg13_hv_pmos w=22u   l=2u   ng=2 as=7.48p  ad=3.74p  ps=45.36u pd=22.68u  $ one PMOS unit, 5 uA
xnc    vnc     vnc     replica_n vss   sg13_hv_nmos w=0.6u  l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u   $ cascode replica at 40 times the density, sets the fold 0.1 V above Vdsat
xnrs   replica_n ibp   vss     vss     sg13_hv_nmos w=16u   l=8u   ng=3 as=3.627p ad=3.627p ps=22.69u pd=22.69u  $ sink replica at 15/16 of its density, in triode

* PMOS cascode gate
xpc    vpc     vpc     replica_p vdd   sg13_hv_pmos w=2.9u  l=1u   ng=1 as=0.986p ad=0.986p ps=6.48u  pd=6.48u   $ cascode replica at 14 times the density
xprs   replica_p mirror vdd    vdd     sg13_hv_pmos w=26u   l=2u   ng=2 as=8.84p  ad=4.42p  ps=53.36u pd=26.68u  $ mirror replica at 22/26 of its density, in triode
xnpc   vpc     ibp     vss     vss     sg13_hv_nmos w=15u   l=8u   ng=3 as=3.4p   ad=3.4p   ps=21.36u pd=21.36u  $ one NMOS unit, 5 uA

* ---------------------------------------------------------------------------
* Input pair
* ---------------------------------------------------------------------------

xtail  tail    ibn     vdd     vdd     sg13_hv_pmos w=88u   l=2u   ng=8 as=18.7p  ad=14.96p ps=113.4u pd=90.72u  $ four PMOS units, 20 uA tail
xinn   fold_l  inn     tail    tail    sg13_hv_pmos w=56u   l=0.5u ng=8 as=11.9p  ad=9.52p  ps=73.4u  pd=58.72u  $ W*L 28 um2 for 1.2 mV sigma
xinp   fold_r  inp     tail    tail    sg13_hv_pmos w=56u   l=0.5u ng=8 as=11.9p  ad=9.52p  ps=73.4u  pd=58.72u  $ W*L 28 um2 for 1.2 mV sigma

* ---------------------------------------------------------------------------
* Folded summing circuit
* ---------------------------------------------------------------------------

* sinks
xsinkl fold_l  ibp     vss     vss     sg13_hv_nmos w=60u   l=8u   ng=12 as=11.9p ad=10.2p  ps=74.76u pd=64.08u  $ four units, 20 uA, Vdsat 0.19 to 0.30 V, 0.5 mV offset share
xsinkr fold_r  ibp     vss     vss     sg13_hv_nmos w=60u   l=8u   ng=12 as=11.9p ad=10.2p  ps=74.76u pd=64.08u  $ four units, 20 uA, Vdsat 0.19 to 0.30 V, 0.5 mV offset share

* NMOS cascodes
xcasnl float_l vnc     fold_l  vss     sg13_hv_nmos w=48u   l=0.5u ng=4 as=12.24p ad=8.16p  ps=74.04u pd=49.36u  $ Vdsat 0.15 V at fast_hot, fits under gate_n
xcasnr gate_n  vnc     fold_r  vss     sg13_hv_nmos w=48u   l=0.5u ng=4 as=12.24p ad=8.16p  ps=74.04u pd=49.36u  $ Vdsat 0.15 V at fast_hot, fits under gate_n

* PMOS mirror
xtopl  casp_l  mirror  vdd     vdd     sg13_hv_pmos w=44u   l=2u   ng=4 as=11.22p ad=7.48p  ps=68.04u pd=45.36u  $ gm/ID 10 at 10 uA, 0.45 mV offset share
xtopr  casp_r  mirror  vdd     vdd     sg13_hv_pmos w=44u   l=2u   ng=4 as=11.22p ad=7.48p  ps=68.04u pd=45.36u  $ gm/ID 10 at 10 uA, 0.45 mV offset share

* PMOS cascodes
xcaspl mirror  vpc     casp_l  vdd     sg13_hv_pmos w=80u   l=1u   ng=8 as=17p    ad=13.6p  ps=103.4u pd=82.72u  $ Vdsat 0.17 V at fast_hot, fits under gate_p
xcaspr gate_p  vpc     casp_r  vdd     sg13_hv_pmos w=80u   l=1u   ng=8 as=17p    ad=13.6p  ps=103.4u pd=82.72u  $ Vdsat 0.17 V at fast_hot, fits under gate_p

* ---------------------------------------------------------------------------
* Class-AB control
* ---------------------------------------------------------------------------

* translinear stacks
xd1p   stack_p stack_p vdd     vdd     sg13_hv_pmos w=11.5u l=1u   ng=1 as=3.91p  ad=3.91p  ps=23.68u pd=23.68u  $ one output PMOS finger, 1:7
xd2p   vab_p   vab_p   stack_p stack_p sg13_hv_pmos w=10u   l=1u   ng=2 as=3.4p   ad=1.7p   ps=21.36u pd=10.68u  $ 5:4 to floating PMOS, sets 36 uA at tt
xsabp  vab_p   ibp     vss     vss     sg13_hv_nmos w=15u   l=8u   ng=3 as=3.4p   ad=3.4p   ps=21.36u pd=21.36u  $ one NMOS unit, 5 uA
xsabn  vab_n   ibn     vdd     vdd     sg13_hv_pmos w=22u   l=2u   ng=2 as=7.48p  ad=3.74p  ps=45.36u pd=22.68u  $ one PMOS unit, 5 uA
xd2n   vab_n   vab_n   stack_n vss     sg13_hv_nmos w=4u    l=1u   ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ matches floating NMOS
xd1n   stack_n stack_n vss     vss     sg13_hv_nmos w=4u    l=2.5u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ one output NMOS finger, 1:7

* floating source
xabp   gate_n  vab_p   gate_p  gate_p  sg13_hv_pmos w=8u    l=1u   ng=2 as=2.72p  ad=1.36p  ps=17.36u pd=8.68u   $ about 5 uA, gm/ID 10
xabn   gate_p  vab_n   gate_n  vss     sg13_hv_nmos w=4u    l=1u   ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ 5 uA, gm/ID 10

* replica in the mirror branch
xrabp  float_l vab_p   mirror  mirror  sg13_hv_pmos w=8u    l=1u   ng=2 as=2.72p  ad=1.36p  ps=17.36u pd=8.68u   $ copy of floating PMOS
xrabn  mirror  vab_n   float_l vss     sg13_hv_nmos w=4u    l=1u   ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ copy of floating NMOS

* ---------------------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------------------

xoutp  out     gate_p  vdd     vdd     sg13_hv_pmos w=80.5u l=1u   ng=7 as=15.64p ad=15.64p ps=94.72u pd=94.72u  $ 36 uA at tt, 25 to 52 uA over corners, 4 nA off at 125 C
xoutn  out     gate_n  vss     vss     sg13_hv_nmos w=28u   l=2.5u ng=7 as=5.44p  ad=5.44p  ps=34.72u pd=34.72u  $ L = 2.5 um lifts gate_n to 0.82 V at fast_hot for the fold

* Miller compensation
xswpn  plate_p en      out     vss     sg13_hv_nmos w=10u   l=0.5u ng=2 as=3.4p   ad=1.7p   ps=21.36u pd=10.68u  $ bus-side switch, 0.2 to 0.5 kOhm with xswpp
xswpp  plate_p enb     out     vdd     sg13_hv_pmos w=20u   l=0.5u ng=2 as=6.8p   ad=3.4p   ps=41.36u pd=20.68u  $ bus-side switch, 0.2 to 0.5 kOhm with xswpn
xccp   plate_p zero_p  cap_cmim w=60u l=60u                                                                      $ 5.4 pF, unity gain at 1.9 to 3.0 MHz
xrzp   zero_p  gate_p  vss     rppd     w=2u  l=48u                                                              $ 6.2 kOhm, 6.5 kOhm with the switch, zero below the output pole
xswnn  plate_n en      out     vss     sg13_hv_nmos w=10u   l=0.5u ng=2 as=3.4p   ad=1.7p   ps=21.36u pd=10.68u  $ bus-side switch, 0.2 to 0.5 kOhm with xswnp
xswnp  plate_n enb     out     vdd     sg13_hv_pmos w=20u   l=0.5u ng=2 as=6.8p   ad=3.4p   ps=41.36u pd=20.68u  $ bus-side switch, 0.2 to 0.5 kOhm with xswnn
xccn   plate_n zero_n  cap_cmim w=60u l=60u                                                                      $ 5.4 pF, unity gain at 1.9 to 3.0 MHz
xrzn   zero_n  gate_n  vss     rppd     w=2u  l=48u                                                              $ 6.2 kOhm, 6.5 kOhm with the switch, zero below the output pole

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------

* The bias lines are released at the macro's en edge (bias_en), and every
* other node only once the core runs (en), so that the rise of ibp and the
* fall of ibn couple into clamped nodes and not into vab_p, vpc, vab_n and
* vnc. The Miller switches open on the bus side, so the bus sees only switch
* junctions. The free plates follow hold_p and hold_n, which sit at vss while
* the macro is off and near 0.45 and 0.335 vdd from the en edge until the
* buffer is enabled, so that closing the switches onto a charged bus kicks
* the output gates less far past the rails.

xoffgp gate_p  en      vdd     vdd     sg13_hv_pmos w=8u    l=1u   ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u  $ parks gate_p at vdd during the supply ramp
xoffgn gate_n  enb     vss     vss     sg13_hv_nmos w=2u    l=1u   ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ long channel for leakage
xoffbp ibn     bias_en vdd     vdd     sg13_hv_pmos w=2u    l=1u   ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ long channel for leakage
xoffbn ibp     bias_enb vss    vss     sg13_hv_nmos w=2u    l=1u   ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ long channel for leakage
xoffm  mirror  en      vdd     vdd     sg13_hv_pmos w=2u    l=1u   ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ long channel for leakage
xoffcp vpc     en      vdd     vdd     sg13_hv_pmos w=2u    l=1u   ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ long channel for leakage
xoffcn vnc     enb     vss     vss     sg13_hv_nmos w=2u    l=1u   ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ long channel for leakage
xoffap vab_p   en      vdd     vdd     sg13_hv_pmos w=2u    l=1u   ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ long channel for leakage
xoffan vab_n   enb     vss     vss     sg13_hv_nmos w=2u    l=1u   ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ long channel for leakage
xoffsn stack_n enb     vss     vss     sg13_hv_nmos w=2u    l=1u   ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ holds stack_n while enb falls, long channel for leakage
xoffpp plate_p enb     hold_p  vss     sg13_hv_nmos w=2u    l=1u   ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ holds the free plate at hold_p, long channel for leakage
xoffpn plate_n enb     hold_n  vss     sg13_hv_nmos w=2u    l=1u   ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ holds the free plate at hold_n, long channel for leakage

.ends buffer
