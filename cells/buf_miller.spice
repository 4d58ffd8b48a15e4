* two-stage Miller buffer with degenerated lvt input pair and trim inputs
.subckt buf_miller vdd vss inp inn out ib tl tr

* bias from the 1 uA sink at ib
xpb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, 1 uA
xpn nb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45 $ 4 uA
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45 $ diode, 4 uA

* split tails, so the degeneration carries no DC drop
xnt1 s1 nb vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=6 ad=8.12 as=8.12 pd=58.03 ps=58.03 $ 6 uA
xnt2 s2 nb vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=6 ad=8.12 as=8.12 pd=58.03 ps=58.03 $ 6 uA

* degeneration, Rdeg a side
xrd1 s1 sm vss sky130_fd_pr__res_high_po w=0.35 l=86.1 $ Rdeg, sets the trim step
xrd2 s2 sm vss sky130_fd_pr__res_high_po w=0.35 l=86.1 $ Rdeg

* input pair, wide for weak inversion and headroom at ss_cold. The seven-bit trim
* moves inn to vmid - 194 mV at code 0, and W = 640 lowers Vgs by about 17 mV
* against W = 320, which the tail sinks need there.
xm1 tl inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=640 l=1 nf=64 ad=94.25 as=94.25 pd=668.9 ps=668.9
xm2 tr inn s2 vss sky130_fd_pr__nfet_01v8_lvt w=640 l=1 nf=64 ad=94.25 as=94.25 pd=668.9 ps=668.9

* mirror load, diode on the inn side. Its mismatch sets most of the buffer's
* offset, which widens the pair's excursion over the trim range, so it is drawn
* at four times the area of a W=20 L=2 pair.
xp1 tl tr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61
xp2 tr tr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61

* output stage, 20 uA
xp6 out tl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61 $ 20 uA, set by the sink
xn7 out nb vss vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=20 ad=24.36 as=24.36 pd=174.1 ps=174.1 $ 20 uA sink

* Miller compensation
xrz tl z vss sky130_fd_pr__res_high_po w=0.69 l=20 $ nulling resistor
xcc z out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ Cc 2 pF
.ends buf_miller
