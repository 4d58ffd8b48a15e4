* second stage in small, its OTA sized by instance parameters
.subckt ota vdd vss inp inn outp outn cmc ib
+ pair_w=10 sink_w=2
xtail tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xinp foldn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w={pair_w} l=1
xinn foldp inn tail vdd sky130_fd_pr__pfet_01v8_lvt w={pair_w} l=1
xsinkn foldn cmc vss vss sky130_fd_pr__nfet_01v8 w={sink_w} l=4 ad={0.29*sink_w} pd={2*sink_w+0.58}
xsinkp foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
xcasn outn vss foldn vss sky130_fd_pr__nfet_01v8 w=4 l=1
xcasp outp vss foldp vss sky130_fd_pr__nfet_01v8 w=4 l=1
.ends ota

.subckt sense vdd vss outp outn vcm cmc ib
xsp dump outp ib vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xsn dump outn ib vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xcp cmc vcm ib vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xdiode cmc cmc vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
xdump dump dump vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
.ends sense

.subckt stage2 vdd vss inp inn rst2 g20 vcm ib_ota ib_cm outp outn
xrstp rst_b rst2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xrstn rst_b rst2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xcinp sump inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcinn sumn inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfp sump outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfn sumn outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfxp sump platep sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xswp platep g20 outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xparkp platep g20 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xprp sump midp midp midp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
xprbp outn midp midp midp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
xrsp sump rst_b outn outn sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xrsn sumn rst_b outp outp sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xccmp outp vss sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
xccmn outn vss sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
xa vdd vss sump sumn outp outn cmc ib_ota ota pair_w=2.5
xs vdd vss outp outn vcm cmc ib_cm sense
cwfp sump outn 0.5f
cwop outp vss 10f
.ends stage2
