* stage 2 with its output capacitors, and the level above with its wires
.subckt stage2 vdd vss inp inn rst2 g20 vcm ib_ota ib_cm outp outn
xcinp1 sump inp sky130_fd_pr__cap_mim_m3_1 w=7.071 l=7.071
xcinn1 sumn inn sky130_fd_pr__cap_mim_m3_1 w=7.071 l=7.071
xcfp sump outn sky130_fd_pr__cap_mim_m3_1 w=7.071 l=7.071
xcfn sumn outp sky130_fd_pr__cap_mim_m3_1 w=7.071 l=7.071
xcfxp1 sump platep sky130_fd_pr__cap_mim_m3_1 w=7.071 l=7.071
xccmp outp vss sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32
xccmn outn vss sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32
xcdiff outp outn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
cwfp sump outn 0.5f
.ends

.subckt top vdd vss
xs2 vdd vss o1p o1n rst2 g20 vcm ib_ota ib_cm o2p o2n stage2
cw_o2p o2p vss 15f
cw_o2n o2n vss 15f
cw_o1p o1p vss 15f
.ends
