* two stages placing one sized OTA and CMFB each, stage 1 with its own sizes
.subckt ota_fc vdd vss inp inn outp outn cmc ib
+ tail_w=208 pair_w=200 cmsink_w=12.7 cmsink_l=8
xpinp foldn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w={pair_w} l=2
.ends

.subckt cmfb vdd vss outp outn vcm cmc ib tail_w=18 load_w=12.7 load_l=8
xpin1 a outp s1 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1
.ends

.subckt stage1 vdd vss sump sumn outp outn vcm ib_ota ib_cm
xccmp outp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccmn outn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xota vdd vss sump sumn outp outn cmc ib_ota ota_fc
+ tail_w=320 pair_w=320
+ cmsink_w=4.9 cmsink_l=20
xcmfb vdd vss outp outn vcm cmc ib_cm cmfb tail_w=10 load_w=4.9 load_l=20
.ends

.subckt stage2 vdd vss inp inn outp outn vcm ib_ota ib_cm
xcinp1 sump inp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinp2 sump inp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinn1 sumn inn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinn2 sumn inn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfp sump outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfn sumn outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin inp inn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xota vdd vss sump sumn outp outn cmc ib_ota ota_fc
xcmfb vdd vss outp outn vcm cmc ib_cm cmfb
.ends

.subckt top vdd vss
xs1 vdd vss s1p s1n o1p o1n vcm ib1 ic1 stage1
xs2 vdd vss o1p o1n o2p o2n vcm ib2 ic2 stage2
cw_o1p o1p vss 15f
cw_o1n o1n vss 15f
.ends
