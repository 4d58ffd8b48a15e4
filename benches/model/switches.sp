model switches: both stages' feedback switches, and the OTA with its outputs held apart
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $MODEL_CELLS

vdd vdd 0 {vdd}

* bias and references
ven en_s 0 {vdd}
ren en_s en 1k
vbg bg_s 0 {vdd}
rbg bg_s bg_ok 1k
xbias vdd 0 en bg_ok ib_ota ib_cm ib_spare1 ib_spare2 ib_spare3 ib_spare4 bias_ok bias
rspare1 ib_spare1 vdd 1k
rspare2 ib_spare2 vdd 1k
rspare3 ib_spare3 vdd 1k
rspare4 ib_spare4 vdd 1k
xref vdd 0 vcm vmid vref
ecm_copy cm_copy 0 vcm 0 1

* OTA with its CMFB, each output back to the input it inverts through 1 GOhm and
* a source that sets how far apart the outputs sit
xota vdd 0 oin_p oin_n oout_p oout_n ocmc ib_ota ota_fc
xocm vdd 0 oout_p oout_n vcm ocmc ib_cm cmfb
rfbp oout_n ofs_p 1g
rfbn oout_p ofs_n 1g
vsplit split 0 dc 0
eofs_p ofs_p oin_p split 0 -0.5
eofs_n ofs_n oin_n split 0 0.5

* one side of each stage's feedback switches, summing node at vcm, output moved
.include $MODEL_PARTS

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include $MODEL_SWEEPS
dc vsplit -0.5 0.5 0.025
let split_out = v(oout_p) - v(oout_n)
let split_in = v(oin_p) - v(oin_n)
wrdata model_split.txt split_out split_in
echo "figure done 1"
.endc
.end
