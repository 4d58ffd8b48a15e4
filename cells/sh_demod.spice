* two-bank sample-and-hold demodulator, each bank flipped around the buffer in turn
.subckt sh_demod vdd vss inp inn xn out sa0 sa0b sb0 sb0b h0 h0b sa1 sa1b sb1 sb1b h1 h1b

* bank 0 hold capacitors
xca0 ta0 ba0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF
xcb0 tb0 bb0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF

* bank 0 samples phase A straight and phase B crossed
xsat0n inp sa0 ta0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, minimum for low injection
xsat0p inp sa0b ta0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsab0n inn sa0 ba0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsab0p inn sa0b ba0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbt0n inn sb0 tb0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbt0p inn sb0b tb0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbb0n inp sb0 bb0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbb0p inp sb0b bb0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bank 0 hold switches
xhta0n out h0 ta0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um, its Ron sits inside the buffer loop
xhta0p out h0b ta0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhtb0n out h0 tb0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhtb0p out h0b tb0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhba0n xn h0 ba0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ xn side, minimum for low plate parasitics
xhba0p xn h0b ba0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhbb0n xn h0 bb0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhbb0p xn h0b bb0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bank 1 hold capacitors
xca1 ta1 ba1 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF
xcb1 tb1 bb1 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF

* bank 1 samples phase A straight and phase B crossed
xsat1n inp sa1 ta1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, minimum for low injection
xsat1p inp sa1b ta1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsab1n inn sa1 ba1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsab1p inn sa1b ba1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbt1n inn sb1 tb1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbt1p inn sb1b tb1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbb1n inp sb1 bb1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbb1p inp sb1b bb1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bank 1 hold switches
xhta1n out h1 ta1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um, its Ron sits inside the buffer loop
xhta1p out h1b ta1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhtb1n out h1 tb1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhtb1p out h1b tb1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhba1n xn h1 ba1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ xn side, minimum for low plate parasitics
xhba1p xn h1b ba1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhbb1n xn h1 bb1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhbb1p xn h1b bb1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
cwta0 ta0 vss 10f $ wire load, out-side plate route
cwtb0 tb0 vss 10f $ wire load, out-side plate route
cwba0 ba0 vss 2f $ wire load, short xn-side plate route
cwbb0 bb0 vss 2f $ wire load, short xn-side plate route
cwta1 ta1 vss 10f $ wire load, out-side plate route
cwtb1 tb1 vss 10f $ wire load, out-side plate route
cwba1 ba1 vss 2f $ wire load, short xn-side plate route
cwbb1 bb1 vss 2f $ wire load, short xn-side plate route
cwxn xn vss 5f $ wire load, xn route to the buffer
.ends sh_demod
