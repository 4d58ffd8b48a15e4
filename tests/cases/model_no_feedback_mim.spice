* flat first stage in the form extraction writes, cut down to what the model reads
.subckt stage1 vdd vss inp inn det_on short_in c1 c1b c2 c2b rst1 vcm ib_ota ib_cm outp outn
X0 sump mp sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X1 sump mp sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X2 sump mp sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X3 sump mp sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X4 sumn mn sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X5 sumn mn sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X6 sumn mn sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X9 vss vss sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X10 outn rst_b sump outn sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
X11 midp midp sump midp sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X12 midp midp outn midp sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X13 xota_foldn sump xota_tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
Cw0 sump outn 2e-15
Cw1 sump outp 1e-15
Cw2 mn sump 3e-15
Cw3 sump sumn 5e-15
Cw4 sump vss 10f
Cw5 midp sump 2e-15
Cw6 midp outn 6e-15
Cw7 midp vss 2e-15
Cw8 sumn vss 4e-15
.ends stage1
