* ---------------------------------------------------------------------------
* area_element.sp: an ideal resistor, which has no drawn size
* ---------------------------------------------------------------------------
.subckt area_estimated a b vss
xn     a     b     vss   vss   sg13_hv_nmos w=2u    l=0.32u
r1     a     b     1k
.ends area_estimated
