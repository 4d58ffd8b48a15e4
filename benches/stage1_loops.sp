stage 1 loop gains, differential and CMFB, broken at the OTA input by large L and C
.include $ROOT/cells/stage2.spice

vdd vdd 0 {vdd}

* The stage 1 network is repeated here around ota_fc and cmfb so that the loops can be
* opened. It matches cells/stage1.spice, with the 104 Cin1 units lumped into one.
.subckt s1net vdd vss inp inn det_on short_in c1 c1b c2 c2b rst_b vcm ib_ota ib_cm ap an sump sumn cmc_ota cmc_fb outp outn fbp fbn
xchop vdd vss inp inn det_on short_in c1 c1b c2 c2b mp mn chopper_in
xcinp mp sump sky130_fd_pr__cap_mim_m3_1 w=71.95 l=71.95
xcinn mn sumn sky130_fd_pr__cap_mim_m3_1 w=71.95 l=71.95
xcfp fbn sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfn fbp sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xprap sump midp midp midp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprbp fbn midp midp midp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpran sumn midn midn midn sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprbn fbp midn midn midn sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprsp sump rst_b fbn fbn sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprsn sumn rst_b fbp fbp sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprmp midp rst_b fbn fbn sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprmn midn rst_b fbp fbp sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xota vdd vss ap an outp outn cmc_ota ib_ota ota_fc
xcmfb vdd vss outp outn vcm cmc_fb ib_cm cmfb
cwfp sump fbn 1f
cwfn sumn fbp 1f
cwsp sump vss 30f
cwsn sumn vss 30f
cwmp mp vss 30f
cwmn mn vss 30f
cwop outp vss 10f
cwon outn vss 10f
* stands for the OTA input capacitance that the break takes off the summing nodes
cinp sump vss 1p
cinn sumn vss 1p
* feedback taps, shorts unless a bench holds the outputs apart
rfbp outp fbp 1m
rfbn outn fbn 1m
.ends s1net

* bias and references
ven en_s 0 {vdd}
ren en_s en 1k
vbg bg_s 0 {vdd}
rbg bg_s bg_ok 1k
xbias1 vdd 0 en bg_ok ib_ota_d ib_cm_d ib_ota2_d ib_cm2_d ib_ota_c ib_cm_c bias_ok1 bias
xbias2 vdd 0 en bg_ok ib_ota2_c ib_cm2_c vdd vdd vdd vdd bias_ok2 bias
xref vdd 0 vcm vmid vref

* static controls: detector on, c1 phase, resets released, stage 2 at 20 dB
vhi hi_s 0 {vdd}
rdet hi_s det_on 100
rc1 hi_s c1 100
rc2b hi_s c2b 100
rg20 hi_s g20 100
rrstb hi_s rst_b 100
vlo lo_s 0 0
rshort lo_s short_in 100
rc1b lo_s c1b 100
rc2 lo_s c2 100
rrst2 lo_s rst2 100

* detector stand-in, 10 kOhm a side
vinn inn_s 0 0.15
vinp inp_s 0 0.15
rsp inp_s inp 10k
rsn inn_s inn 10k

* differential loop opened: DC through 1 GH, AC injected through 1 F
xd vdd 0 inp inn det_on short_in c1 c1b c2 c2b rst_b vcm ib_ota_d ib_cm_d dap dan spd snd cmcd cmcd o1pd o1nd o1pd_f o1nd_f s1net
lbkp spd dap 1g
lbkn snd dan 1g
cinjp dap injp 1
cinjn dan injn 1
vinjp injp 0 dc 0 ac 0.5
vinjn injn 0 dc 0 ac -0.5
xs2d vdd 0 o1pd o1nd rst2 g20 vcm ib_ota2_d ib_cm2_d o2pd o2nd stage2

* CMFB loop opened at cmc
xc vdd 0 inp inn det_on short_in c1 c1b c2 c2b rst_b vcm ib_ota_c ib_cm_c spc snc spc snc cmco cmcf o1pc o1nc o1pc_f o1nc_f s1net
lbkc cmcf cmco 1g
cinjc cmco injc 1
vinjc injc 0 dc 0 ac 1
xs2c vdd 0 o1pc o1nc rst2 g20 vcm ib_ota2_c ib_cm2_c o2pc o2nc stage2

* demodulator sampling capacitors on both stage 2 copies, 1 pF across through switches
xnsp1 o2pd hi_s sp1 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsn1 o2nd hi_s sn1 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs1 sp1 sn1 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xnsp2 o2pc hi_s sp2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsn2 o2nc hi_s sn2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs2 sp2 sn2 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.control
set num_threads=1
save v(dap) v(dan) v(spd) v(snd) v(o1pd) v(o1nd) v(cmcf) v(cmco)
op
let cm_in = (v(dap)+v(dan))/2
let cm_out = (v(o1pd)+v(o1nd))/2
echo "ota_in_cm_v = $&cm_in"
echo "ota_out_cm_v = $&cm_out"

ac dec 40 10 1g
let td = -(v(spd)-v(snd))/(v(dap)-v(dan))
let tdm = abs(td)
let tdp = 180/pi*cph(td)
meas ac fd when tdm=1 fall=1
meas ac phd find tdp at=fd
let pm_diff_deg = 180 + phd
let tc = -v(cmcf)/v(cmco)
let tcm = abs(tc)
let tcp = 180/pi*cph(tc)
meas ac fcm when tcm=1 fall=1
meas ac phc find tcp at=fcm
let pm_cmfb_deg = 180 + phc
let t0 = db(tdm[0])
let tc0 = db(tcm[0])
echo "loop_gain_diff_db = $&t0"
echo "loop_gain_cmfb_db = $&tc0"
echo "ugf_diff_hz = $&fd"
echo "ugf_cmfb_hz = $&fcm"
echo "pm_diff_deg = $&pm_diff_deg"
echo "pm_cmfb_deg = $&pm_cmfb_deg"
.endc
.end
