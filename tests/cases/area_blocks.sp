* ---------------------------------------------------------------------------
* area_blocks.sp: blocks of known device area for estimate_area.py
* ---------------------------------------------------------------------------

* 2 x (0.32 + 0.68) = 2 um2
.subckt area_leaf a b vss
xn     a     b     vss   vss   sg13_hv_nmos w=2u    l=0.32u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends area_leaf

* 20 + 20 + 20 + 40 = 100 um2, drawn as 20 x 25 um
.subckt area_drawn a b g vdd vss
xm1    a     g     vss   vss   sg13_hv_nmos w=10u   l=1.32u ng=2 as=3.4p ad=1.7p
+                                           ps=21.36u pd=10.68u
xp1    a     g     vdd   vdd   sg13_hv_pmos w=4u    l=4.32u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr1    a     b     vss   rppd  w=2u   l=9.14u
xc1    a     b     cap_cmim    w=5u   l=8u
cw1    a     vss   10f
.ends area_drawn

* 2 x 2 + 1 x (5.14 + 0.86) = 10 um2, estimated as 50 um2
.subckt area_estimated a b vss
xl1    a     b     vss   area_leaf
xl2    b     a     vss   area_leaf
xr1    a     b     vss   rppd  w=1u   l=5.14u
cw1    b     vss   5f
.ends area_estimated

* one npn13G2 with the kit PCell's defaults
.subckt area_npn c vss
xq1    c     c     vss   vss   npn13G2 selft=0
.ends area_npn
