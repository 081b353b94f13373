* ---------------------------------------------------------------------------
* area_stray_line.sp: a card that the script does not read
* ---------------------------------------------------------------------------
.subckt area_estimated a b vss
.param width=2u
xn     a     b     vss   vss   sg13_hv_nmos w=2u    l=0.32u
.ends area_estimated
