* flat buffer in the form of a layout extraction: numbered devices, nets
* kept, some drains and sources swapped, one device split in two, and
* continuation lines
.subckt buffer vdd vss inp inn out en enb ibp ibn
X0 ibp ibp vss vss sg13_hv_nmos w=15u l=8u
X1 ibn ibn vdd vdd sg13_hv_pmos w=22u l=2u
X2 vnc ibn vdd vdd sg13_hv_pmos w=22u l=2u
X3 vnc vnc replica_n vss sg13_hv_nmos w=0.7u l=0.5u
X4 replica_n ibp vss vss sg13_hv_nmos w=16u l=8u
X5 vpc vpc replica_p vdd sg13_hv_pmos w=3u l=1u
X6 replica_p mirror vdd vdd sg13_hv_pmos w=26u l=2u
X7 vpc ibp vss vss sg13_hv_nmos w=15u l=8u
X8 tail ibn vdd vdd sg13_hv_pmos w=88u l=2u
X9 fold_l inn tail tail sg13_hv_pmos w=56u l=0.5u
X10 tail inp fold_r tail sg13_hv_pmos w=56u l=0.5u
X11 vss ibp fold_l vss sg13_hv_nmos w=60u l=8u
X12 fold_r ibp vss vss sg13_hv_nmos w=60u l=8u
X13 float_l vnc fold_l vss sg13_hv_nmos w=48u l=0.5u
X14 gate_n vnc fold_r vss sg13_hv_nmos w=48u l=0.5u
X15 casp_l mirror vdd vdd sg13_hv_pmos w=44u l=2u
X16 casp_r mirror vdd vdd sg13_hv_pmos w=22u l=2u
X17 casp_r mirror vdd vdd sg13_hv_pmos w=22u l=2u
X18 mirror vpc casp_l vdd sg13_hv_pmos w=80u l=1u
X19 casp_r vpc gate_p vdd sg13_hv_pmos w=80u l=1u
X20 stack_p stack_p vdd vdd sg13_hv_pmos w=11.5u l=1u
X21 vab_p vab_p stack_p stack_p sg13_hv_pmos w=10u l=1u
X22 vab_p ibp vss vss sg13_hv_nmos w=15u l=8u
X23 vab_n ibn vdd vdd sg13_hv_pmos w=22u l=2u
X24 vab_n vab_n stack_n vss sg13_hv_nmos w=4u l=1u
X25 stack_n stack_n vss vss sg13_hv_nmos w=4u l=2u
X26 gate_n vab_p gate_p gate_p sg13_hv_pmos w=8u l=1u
X27 gate_n vab_n gate_p vss sg13_hv_nmos w=4u l=1u
X28 float_l vab_p mirror mirror sg13_hv_pmos w=8u l=1u
X29 mirror vab_n float_l vss sg13_hv_nmos w=4u l=1u
X30 out gate_p vdd vdd sg13_hv_pmos w=80.5u l=1u
X31 out gate_n vss vss sg13_hv_nmos
+ w=28u l=2u
X32 plate_p en out vss sg13_hv_nmos w=10u l=0.5u
X33 plate_p enb out vdd sg13_hv_pmos w=20u l=0.5u
X34 plate_n en out vss sg13_hv_nmos w=10u l=0.5u
X35 plate_n enb out vdd sg13_hv_pmos w=20u l=0.5u
X36 gate_p en vdd vdd sg13_hv_pmos w=8u l=1u
X37 gate_n enb vss vss sg13_hv_nmos w=2u l=1u
X38 ibn en vdd vdd sg13_hv_pmos w=2u l=1u
X39 ibp enb vss vss sg13_hv_nmos w=2u l=1u
X40 mirror en vdd vdd sg13_hv_pmos w=2u l=1u
X41 vpc en vdd vdd sg13_hv_pmos w=2u l=1u
X42 vnc enb vss vss sg13_hv_nmos w=2u l=1u
X43 vab_p en vdd vdd sg13_hv_pmos w=2u l=1u
X44 vab_n enb vss vss sg13_hv_nmos w=2u l=1u
X45 plate_p enb vss vss sg13_hv_nmos w=2u l=1u
X46 plate_n enb vss vss sg13_hv_nmos w=2u l=1u
X47 plate_p zero_p cap_cmim w=60u l=60u
X48 zero_p gate_p vss rppd w=2u l=48u
X49 plate_n zero_n cap_cmim w=60u l=60u
X50 zero_n gate_n vss rppd w=2u l=48u
C0 out vss 41f
.ends buffer
