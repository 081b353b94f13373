* ---------------------------------------------------------------------------
* tsense.sp: PTAT temperature sensor macro, top level
* ---------------------------------------------------------------------------
.subckt tsense vdd vss en trim5 trim4 trim3 trim2 trim1 trim0 vout

* enable buffer and buffer bias
xbias   vdd vss en en_i enb_i vbp vbpc ibp ibn                   bias

* PTAT core and output branch
xcore   vdd vss en_i enb_i vbp vbpc iout                         ptat_core

* 64-tap gain trim
xstring vdd vss iout trim5 trim4 trim3 trim2 trim1 trim0 vtap    trim_string

* output buffer, unity feedback wire from vout to inn
xbuf    vdd vss vtap vout vout en_i enb_i ibp ibn                buffer

* wire load estimates
cw_vtap vtap vss 30f
cw_vout vout vss 80f
cw_en   en_i vss 40f
cw_enb  enb_i vss 40f

.ends tsense
