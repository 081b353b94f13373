* ---------------------------------------------------------------------------
* area_no_ends.sp: a subcircuit that is never closed
* ---------------------------------------------------------------------------
.subckt area_estimated a b vss
xn     a     b     vss   vss   sg13_hv_nmos w=2u    l=0.32u
