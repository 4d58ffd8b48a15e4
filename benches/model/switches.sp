model switches: both stages' feedback switches, and their OTAs with the outputs held apart
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $MODEL_CELLS

vdd vdd 0 {vdd}

* bias and references
ven en_s 0 {vdd}
ren en_s en 1k
vbg bg_s 0 {vdd}
rbg bg_s bg_ok 1k
xbias vdd 0 en bg_ok ib_ota1 ib_cm1 ib_ota2 ib_cm2 ib_spare1 ib_spare2 bias_ok bias
rspare1 ib_spare1 vdd 1k
rspare2 ib_spare2 vdd 1k
xref vdd 0 vcm vmid vref
ecm_copy cm_copy 0 vcm 0 1

* each stage's OTA with its CMFB, each output back to the input it inverts through
* 1 GOhm and a source that sets how far apart the outputs sit
.include $MODEL_OTAS
vsplit split 0 dc 0
rfbp1 oout1_n ofs1_p 1g
rfbn1 oout1_p ofs1_n 1g
eofs1_p ofs1_p oin1_p split 0 -0.5
eofs1_n ofs1_n oin1_n split 0 0.5
rfbp2 oout2_n ofs2_p 1g
rfbn2 oout2_p ofs2_n 1g
eofs2_p ofs2_p oin2_p split 0 -0.5
eofs2_n ofs2_n oin2_n split 0 0.5

* one side of each stage's feedback switches, summing node at vcm, output moved
.include $MODEL_PARTS

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include $MODEL_SWEEPS
dc vsplit -0.5 0.5 0.025
let split1_out = v(oout1_p) - v(oout1_n)
let split1_in = v(oin1_p) - v(oin1_n)
let split2_out = v(oout2_p) - v(oout2_n)
let split2_in = v(oin2_p) - v(oin2_n)
wrdata model_split.txt split1_out split1_in split2_out split2_in
echo "figure done 1"
.endc
.end
