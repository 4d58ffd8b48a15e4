* top level with its logic in d_cosim, cut down
.subckt habchop vdd vss inp inn clk en g60 out ref done trim_end

.model habchop_ctrl d_cosim simulation="$ROOT/build/cosim/habchop_cosim.so"
.model pad_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model cell_out dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p

ain [g60 comp bias_ok en clk] [d_g60 d_comp d_ok d_en d_clk] pad_in
actrl [d_g60 d_comp d_ok d_en d_clk]
+ [d_trim_end d_track d_done d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_half d_g20 d_det_on d_short_in d_rst2 d_rst1 d_strobe d_bank d_sb d_sa d_chop]
+ habchop_ctrl
aout [d_trim_end d_track d_done d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_half d_g20 d_det_on d_short_in d_rst2 d_rst1 d_strobe d_bank d_sb d_sa d_chop]
+ [trim_end track done t6 t5 t4 t3 t2 t1 t0 half g20 det_on short_in rst2 rst1 strobe bank sb sa chop]
+ cell_out

xbias vdd vss en bias_ok bias
xtrim vdd vss t6 t5 t4 t3 t2 t1 t0 half tl tr trim_dac
xlatch vdd vss out ref chop rst1 rst2 comp strongarm
cw_out out vss 30f
.ends habchop
