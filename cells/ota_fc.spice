* fully differential folded-cascode OTA, PMOS input
* Sizes are instance parameters, so stage 1 and stage 2 share the cell. The
* defaults are stage 2's, whose wide sinks hold its output swing.
.subckt ota_fc vdd vss inp inn outp outn cmc ib
+ tail_w=208 tail_nf=26 pair_w=200 pair_l=2 pair_nf=20
+ sink_w=70 sink_l=18 sink_nf=7 sinkref_w=9.8 sinkref_i_w=12.4 pcasref_w=6.45
+ cmsink_w=12.7 cmsink_l=8 ncas_w=20 ncas_l=6 ncas_nf=2 ncasref_w=1.4 ncasref_l=16
+ top_w=20 top_l=8 top_nf=2 pcas_w=10 pcas_l=6

* local bias from the 1 uA sunk at ib
xpbias ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference diode
xpbn vbn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w={sinkref_i_w} l=8 ad={0.29*sinkref_i_w} as={0.29*sinkref_i_w} pd={2*sinkref_i_w+0.58} ps={2*sinkref_i_w+0.58} $ sink reference current
xpbnc vbnc ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA to cascode diode
xnbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w={sinkref_w} l={sink_l} ad={0.29*sinkref_w} as={0.29*sinkref_w} pd={2*sinkref_w+0.58} ps={2*sinkref_w+0.58} $ one sink finger, 2 % narrow to centre the CMFB
xnbnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w={ncasref_w} l={ncasref_l} ad={0.29*ncasref_w} as={0.29*ncasref_w} pd={2*ncasref_w+0.58} ps={2*ncasref_w+0.58} $ sets the fold node above the sinks' vdsat
xnbpc vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w={pcasref_w} l={sink_l} ad={0.29*pcasref_w} as={0.29*pcasref_w} pd={2*pcasref_w+0.58} ps={2*pcasref_w+0.58} $ 1 uA from cascode diode
xpbpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ high overdrive sets top drain

* The CMFB steers a separate sink pair, so the large sink gates can sit on this quiet line.
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF

* tail and input pair
xptail tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w={tail_w} l=8 nf={tail_nf} ad={0.29*tail_w} as={0.29*tail_w} pd={2*tail_w+0.58*tail_nf} ps={2*tail_w+0.58*tail_nf} $ tail_w / 8 uA
xpinp foldn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w={pair_w} l={pair_l} nf={pair_nf} ad={0.29*pair_w} as={0.29*pair_w} pd={2*pair_w+0.58*pair_nf} ps={2*pair_w+0.58*pair_nf}
xpinn foldp inn tail vdd sky130_fd_pr__pfet_01v8_lvt w={pair_w} l={pair_l} nf={pair_nf} ad={0.29*pair_w} as={0.29*pair_w} pd={2*pair_w+0.58*pair_nf} ps={2*pair_w+0.58*pair_nf}

* folding sinks and the CMFB's own sinks
xnsinkn foldn vbn vss vss sky130_fd_pr__nfet_01v8 w={sink_w} l={sink_l} nf={sink_nf} ad={0.29*sink_w} as={0.29*sink_w} pd={2*sink_w+0.58*sink_nf} ps={2*sink_w+0.58*sink_nf}
xnsinkp foldp vbn vss vss sky130_fd_pr__nfet_01v8 w={sink_w} l={sink_l} nf={sink_nf} ad={0.29*sink_w} as={0.29*sink_w} pd={2*sink_w+0.58*sink_nf} ps={2*sink_w+0.58*sink_nf}
xncmcn foldn cmc vss vss sky130_fd_pr__nfet_01v8 w={cmsink_w} l={cmsink_l} ad={0.29*cmsink_w} as={0.29*cmsink_w} pd={2*cmsink_w+0.58} ps={2*cmsink_w+0.58} $ 1:1 with the CMFB diode
xncmcp foldp cmc vss vss sky130_fd_pr__nfet_01v8 w={cmsink_w} l={cmsink_l} ad={0.29*cmsink_w} as={0.29*cmsink_w} pd={2*cmsink_w+0.58} ps={2*cmsink_w+0.58} $ 1:1 with the CMFB diode

* NMOS cascodes, long for A0
xncasn outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w={ncas_w} l={ncas_l} nf={ncas_nf} ad={0.29*ncas_w} as={0.29*ncas_w} pd={2*ncas_w+0.58*ncas_nf} ps={2*ncas_w+0.58*ncas_nf}
xncasp outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w={ncas_w} l={ncas_l} nf={ncas_nf} ad={0.29*ncas_w} as={0.29*ncas_w} pd={2*ncas_w+0.58*ncas_nf} ps={2*ncas_w+0.58*ncas_nf}

* top sources, large area for flicker
xptopn topn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w={top_w} l={top_l} nf={top_nf} ad={0.29*top_w} as={0.29*top_w} pd={2*top_w+0.58*top_nf} ps={2*top_w+0.58*top_nf}
xptopp topp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w={top_w} l={top_l} nf={top_nf} ad={0.29*top_w} as={0.29*top_w} pd={2*top_w+0.58*top_nf} ps={2*top_w+0.58*top_nf}
* PMOS cascodes
xpcasn outn vbpc topn vdd sky130_fd_pr__pfet_01v8_lvt w={pcas_w} l={pcas_l} ad={0.29*pcas_w} as={0.29*pcas_w} pd={2*pcas_w+0.58} ps={2*pcas_w+0.58}
xpcasp outp vbpc topp vdd sky130_fd_pr__pfet_01v8_lvt w={pcas_w} l={pcas_l} ad={0.29*pcas_w} as={0.29*pcas_w} pd={2*pcas_w+0.58} ps={2*pcas_w+0.58}
.ends ota_fc
