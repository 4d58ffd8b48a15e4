* habchop top level: channel, references and calibration logic
.subckt habchop vdd vss inp inn clk en g60 out ref done trim_end

* calibration logic in d_cosim; bridges stand for the hd cells' pins
.model habchop_ctrl d_cosim simulation="$ROOT/build/cosim/habchop_cosim.so"
.model pad_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model cell_out dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p

ain [g60 comp bias_ok en clk] [d_g60 d_comp d_ok d_en d_clk] pad_in
actrl [d_g60 d_comp d_ok d_en d_clk]
+ [d_trim_end d_track d_done d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_half d_g20 d_det d_short d_rst2 d_rst1 d_strobe d_bank d_sb d_sa d_chop]
+ habchop_ctrl
aout [d_trim_end d_track d_done d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_half d_g20 d_det d_short d_rst2 d_rst1 d_strobe d_bank d_sb d_sa d_chop]
+ [trim_end track done t6 t5 t4 t3 t2 t1 t0 half g20 det_on short_in rst2 rst1 strobe bank sb sa chop]
+ cell_out

* references; vmid is the ref pin itself
xbias vdd vss en bg_ok ib_ota1 ib_cm1 ib_ota2 ib_cm2 ib_buf ib_pre bias_ok bias
xbandgap vdd vss en itrim bg_ok bandgap
xvref vdd vss vcm ref vref

* signal path
xstage1 vdd vss inp inn det_on short_in c1 c1b c2 c2b rst1 vcm ib_ota1 ib_cm1 o1p o1n stage1
xstage2 vdd vss o1p o1n rst2 g20 vcm ib_ota2 ib_cm2 o2p o2n stage2
xphase vdd vss chop sa sb bank track c1 c1b c2 c2b sa0 sa0b sb0 sb0b h0 h0b sa1 sa1b sb1 sb1b h1 h1b tk tkb phasegen
xdemod vdd vss o2p o2n xn out sa0 sa0b sb0 sb0b h0 h0b sa1 sa1b sb1 sb1b h1 h1b tk tkb sh_demod
xbuf vdd vss ref xn out ib_buf tl tr buf_miller
xtrim vdd vss t6 t5 t4 t3 t2 t1 t0 half itrim tl tr trim_dac

* comparator
xpre vdd vss out ref cp cn ib_pre comp_pre
xlatch vdd vss cp cn strobe comp strongarm

* wire loads between blocks, estimated from a 300 x 200 um floorplan
cw_o1p o1p vss 15f
cw_o1n o1n vss 15f
cw_o2p o2p vss 15f
cw_o2n o2n vss 15f
cw_out out vss 30f
cw_ref ref vss 40f
cw_vcm vcm vss 40f
cw_tl tl vss 5f
cw_tr tr vss 5f
cw_itrim itrim vss 20f
cw_cp cp vss 5f
cw_cn cn vss 5f
.ends habchop
