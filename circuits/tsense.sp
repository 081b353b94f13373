* ---------------------------------------------------------------------------
* tsense.sp: PTAT temperature sensor macro, top level
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Open loop: the macro with the buffer's inverting input as a pin
* ---------------------------------------------------------------------------
.subckt tsense_open vdd vss en trim5 trim4 trim3 trim2 trim1 trim0 vout inn

* enable buffer and buffer bias
xbias   vdd vss en en_i enb_i vbp vbpc ibp ibn run buf_en buf_enb hold_p hold_n vout bias

* PTAT core and output branch
xcore   vdd vss en_i enb_i vbp vbpc iout run                     ptat_core

* 64-tap gain trim
xstring vdd vss iout trim5 trim4 trim3 trim2 trim1 trim0 vtap    trim_string

* output buffer
xbuf    vdd vss vtap inn vout buf_en buf_enb ibp ibn hold_p hold_n en_i enb_i buffer

* wire load estimates
cw_vtap vtap vss 30f
cw_vout vout vss 80f
cw_en   en_i vss 40f
cw_enb  enb_i vss 40f
cw_run  run vss 30f

.ends tsense_open

* ---------------------------------------------------------------------------
* Macro: unity feedback wire from vout to inn
* ---------------------------------------------------------------------------
.subckt tsense vdd vss en trim5 trim4 trim3 trim2 trim1 trim0 vout
xopen   vdd vss en trim5 trim4 trim3 trim2 trim1 trim0 vout vout tsense_open
.ends tsense
