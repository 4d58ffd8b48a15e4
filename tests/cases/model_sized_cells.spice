* a stage whose OTA takes its sizes from parameters
.subckt ota_fc vdd vss inp inn outp outn cmc ib w=2
xpinp foldn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w={w} l=1
xpinn foldp inn tail vdd sky130_fd_pr__pfet_01v8_lvt w={w} l=1
.ends

.subckt stage1 vdd vss mp mn outp outn cmc ib
xcinp1 sump mp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn1 sumn mn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfp sump outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfn sumn outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xota vdd vss sump sumn outp outn cmc ib ota_fc
.ends
