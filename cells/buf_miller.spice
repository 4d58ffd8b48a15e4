* two-stage Miller buffer with degenerated lvt input pair and trim inputs
.subckt buf_miller vdd vss inp inn out ib tl tr

* bias from the 1 uA sink at ib
xpb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, 1 uA
xpn nb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ 2 uA
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87 $ diode, 2 uA

* split tails, so the degeneration carries no DC drop
xnt1 s1 nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45 $ 5 uA
xnt2 s2 nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45 $ 5 uA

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

* output stage, 10 uA
xp6 out tl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45 $ 10 uA, set by the sink
xn7 out nb vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=10 ad=12.76 as=12.76 pd=91.19 ps=91.19 $ 10 uA sink

* Miller compensation
xrz tl z vss sky130_fd_pr__res_high_po w=0.69 l=100 $ nulling resistor
xcc z out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ Cc 2 pF
.ends buf_miller
