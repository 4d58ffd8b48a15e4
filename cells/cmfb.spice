* CMFB, two degenerated PMOS pairs against vcm
.subckt cmfb vdd vss outp outn vcm cmc ib

xpbias ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference diode, 1 uA

* split tails, 0.75 uA each
xptail1 s1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xptail2 s2 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xptail3 s3 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xptail4 s4 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58

* The pairs must stay linear with the outputs 160 mV either side of vcm at ss_cold.
* A gate overdrive large enough for that leaves the tails no headroom there, so the
* pairs run in weak inversion and a poly resistor between the split tails sets the range.
xrdeg1 s1 s2 vdd sky130_fd_pr__res_high_po w=0.35 l=300 $ about 300 kOhm
xrdeg2 s3 s4 vdd sky130_fd_pr__res_high_po w=0.35 l=300 $ about 300 kOhm

* sensing pairs, weak inversion
xpsp dump outp s1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xpcp cmc vcm s2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xpsn dump outn s3 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xpcn cmc vcm s4 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* loads, cmc diode is one finger of the OTA's CMFB sinks (1:3)
xncmc cmc cmc vss vss sky130_fd_pr__nfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndump dump dump vss vss sky130_fd_pr__nfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps the pairs symmetric
.ends cmfb
