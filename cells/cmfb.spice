* CMFB, two degenerated PMOS pairs against vcm
* Sizes are instance parameters, as in ota_fc; load_w and load_l must equal the
* OTA's cmsink_w and cmsink_l for the 1:1 mirror.
.subckt cmfb vdd vss outp outn vcm cmc ib
+ tail_w=18 pair_w=30 pair_l=1 load_w=12.7 load_l=8 rdeg_l=100

xpbias ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference diode, 1 uA

* split tails, tail_w / 8 uA each
xptail1 s1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w={tail_w} l=8 ad={0.29*tail_w} as={0.29*tail_w} pd={2*tail_w+0.58} ps={2*tail_w+0.58}
xptail2 s2 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w={tail_w} l=8 ad={0.29*tail_w} as={0.29*tail_w} pd={2*tail_w+0.58} ps={2*tail_w+0.58}
xptail3 s3 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w={tail_w} l=8 ad={0.29*tail_w} as={0.29*tail_w} pd={2*tail_w+0.58} ps={2*tail_w+0.58}
xptail4 s4 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w={tail_w} l=8 ad={0.29*tail_w} as={0.29*tail_w} pd={2*tail_w+0.58} ps={2*tail_w+0.58}

* The pairs must stay linear with the outputs 160 mV either side of vcm at ss_cold.
* A gate overdrive large enough for that leaves the tails no headroom there, so the
* pairs run in weak inversion and a poly resistor between the split tails sets the range.
xrdeg1 s1 s2 vdd sky130_fd_pr__res_high_po w=0.35 l={rdeg_l} $ about 1 kOhm/um
xrdeg2 s3 s4 vdd sky130_fd_pr__res_high_po w=0.35 l={rdeg_l}

* sensing pairs, weak inversion
xpsp dump outp s1 vdd sky130_fd_pr__pfet_01v8_lvt w={pair_w} l={pair_l} ad={0.29*pair_w} as={0.29*pair_w} pd={2*pair_w+0.58} ps={2*pair_w+0.58}
xpcp cmc vcm s2 vdd sky130_fd_pr__pfet_01v8_lvt w={pair_w} l={pair_l} ad={0.29*pair_w} as={0.29*pair_w} pd={2*pair_w+0.58} ps={2*pair_w+0.58}
xpsn dump outn s3 vdd sky130_fd_pr__pfet_01v8_lvt w={pair_w} l={pair_l} ad={0.29*pair_w} as={0.29*pair_w} pd={2*pair_w+0.58} ps={2*pair_w+0.58}
xpcn cmc vcm s4 vdd sky130_fd_pr__pfet_01v8_lvt w={pair_w} l={pair_l} ad={0.29*pair_w} as={0.29*pair_w} pd={2*pair_w+0.58} ps={2*pair_w+0.58}

* loads, cmc diode equal to each of the OTA's CMFB sinks (1:1)
xncmc cmc cmc vss vss sky130_fd_pr__nfet_01v8 w={load_w} l={load_l} ad={0.29*load_w} as={0.29*load_w} pd={2*load_w+0.58} ps={2*load_w+0.58}
xndump dump dump vss vss sky130_fd_pr__nfet_01v8 w={load_w} l={load_l} ad={0.29*load_w} as={0.29*load_w} pd={2*load_w+0.58} ps={2*load_w+0.58} $ keeps the pairs symmetric
* The CMFB sinks' gates make a pole at cmc near the CM crossover. Small caps
* from the outputs to cmc feed forward past it and put a zero there.
xcffp cmc outp sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ 0.2 pF
xcffn cmc outn sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ 0.2 pF
.ends cmfb
