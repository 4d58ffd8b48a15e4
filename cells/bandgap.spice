* current-mode bandgap with start-up, itrim sink and bg_ok
.subckt bandgap vdd vss en itrim bg_ok

* enable drivers
xmen1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic inverter
xmen1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter
xmen2n eni enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic inverter
xmen2p eni enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter

* core branches
xmpa na vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit source, low Vt for headroom
xmpb nb vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit source, low Vt for headroom
xq1 vss vss na sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 1x
xr1 nb ne2 vss sky130_fd_pr__res_high_po w=0.35 l=115 $ PTAT resistor
xq2a vss vss ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 8x
xq2b vss vss ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 8x
xq2c vss vss ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 8x
xq2d vss vss ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 8x
xq2e vss vss ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 8x
xq2f vss vss ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 8x
xq2g vss vss ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 8x
xq2h vss vss ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 8x
xr2a na vss vss sky130_fd_pr__res_high_po w=0.35 l=1257 $ CTAT resistor
xr2b nb vss vss sky130_fd_pr__res_high_po w=0.35 l=1257 $ CTAT resistor

* error amplifier
xmia da nb tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pair, low Vt for VBE input
xmib vpg na tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pair, low Vt for VBE input
xmla da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ load, like the sources
xmlb vpg da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ load, like the sources
xmtail tail nvo vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA
xmcc vdd vpg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ compensation, about 1 pF

* output mirror
xmpc nvo vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit source, low Vt for headroom
xmcno nvo vcb xno vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, as at the sink
xmno xno nvo vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide-swing diode
xmtrim xtr nvo vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ itrim sink
xmctr itrim vcb xtr vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
xmpv vcb vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half-unit cascode bias leg
xmvc vcb vcb vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one eighth unit at half current

* off while en is low
xmoffn nvo enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch
xmoffp vpg eni vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch

* start-up: sense stays high and pulls vpg down until node na is high enough for the amplifier's pair.
* A sense on the current alone let the core rest with the emitters near 0.1 V on a slow ramp.
xmsu1 supply enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch
xmsu2 pull vss supply vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up
xmsu2b sense vss pull vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up
xmsu3 sense na vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trips near the pair's Vgs
xmsu4 vpg sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kick
xmsu6 pull2 vss supply vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up
xmsu7 sat vss pull2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up
xmsu8 sat vpg vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low while vpg regulates
xmsu9 sat enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clear while off
xmsu5 sense enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clear while off

* supply threshold: divider tap against the reference leg.
* Both sit near 0.9 V and ok needs the PMOS load to pull ca up, so a supply too low
* to run the comparator reads as not ok.
xmpr nref vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half unit
xrref nref vss vss sky130_fd_pr__res_high_po w=0.35 l=1570 $ about 0.9 V
xrdh vdd ndh vss sky130_fd_pr__res_high_po w=0.35 l=40 $ hysteresis section
xrdt ndh tap vss sky130_fd_pr__res_high_po w=0.35 l=1954 $ divider top
xrdb tap vss vss sky130_fd_pr__res_high_po w=0.35 l=2676 $ divider bottom
xmhys ndh cmpo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ shorts the section once ok

xmct ct nvo vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA tail
xmcx cd tap ct vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair
xmcy ca nref ct vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair
xmcdp cd cd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load
xmcap ca cd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load
xmgn cmpo ca vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gain stage
xmgp cmpo vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ quarter-unit load

* bg_ok = supply above threshold and current up.
* sat stays high while the core sources run out of headroom (vpg near vss), because
* the reference leg then reads low and the comparator alone would pass a low supply.
xmvn vok cmpo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter
xmvp vok cmpo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ inverter
xmup_n1 up sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nor, slow input
xmup_n2 up enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nor
xmup_n3 up sat vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nor, slow input
xmup_p1 upm enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ nor
xmup_p3 upm2 sat upm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ nor, slow input
xmup_p2 up sense upm2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ nor, slow input
xmna_n1 okb up mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nand
xmna_n2 mid vok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nand
xmna_p1 okb up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nand
xmna_p2 okb vok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nand
xmok_n bg_ok okb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ output inverter
xmok_p bg_ok okb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ output inverter
.ends bandgap
