* ---------------------------------------------------------------------------
* area_garbled_parameter.sp: a parameter cut short
* ---------------------------------------------------------------------------
.subckt area_estimated a b vss
xn     a     b     vss   vss   sg13_hv_nmos w=2u    l=
.ends area_estimated
