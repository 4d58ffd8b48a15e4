* comparator preamplifier, lvt pair with poly loads
.subckt comp_pre vdd vss inp inn outp outn ib

* bias: 1 uA in, 8 uA tail
xmpd ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode for the bias sink
xmpm nb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror
xmnd nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xmt1 tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, 8 units
xmt2 tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, 8 units
xmt3 tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, 8 units
xmt4 tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, 8 units
xmt5 tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, 8 units
xmt6 tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, 8 units
xmt7 tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, 8 units
xmt8 tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, 8 units

* input pair, sized for offset
xmip outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ pair, weak inversion
xmin outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ pair, weak inversion

* loads track the bias resistor, so gm R holds over corners
xrlp vdd outp vss sky130_fd_pr__res_high_po w=1 l=460 $ 150 kOhm
xrln vdd outn vss sky130_fd_pr__res_high_po w=1 l=460 $ 150 kOhm
.ends comp_pre
