* ---------------------------------------------------------------------------
* area_garbled_value.sp: a width that is not a number
* ---------------------------------------------------------------------------
.subckt area_estimated a b vss
xn     a     b     vss   vss   sg13_hv_nmos w=2x    l=0.32u
.ends area_estimated
