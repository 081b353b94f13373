* ---------------------------------------------------------------------------
* area_unknown.sp: a device model that estimate_area.py cannot size
* ---------------------------------------------------------------------------
.subckt area_estimated a b vss
xn     a     b     vss   vss   sg13_hv_nmos w=2u    l=0.32u
xr1    a     b     vss   rsil  w=1u   l=5u
.ends area_estimated
