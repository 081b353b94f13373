* ---------------------------------------------------------------------------
* area_missing_length.sp: a MOS without its length
* ---------------------------------------------------------------------------
.subckt area_estimated a b vss
xn     a     b     vss   vss   sg13_hv_nmos w=2u    as=0.68p ad=0.68p
.ends area_estimated
