stage 2 loop gains at 0 and 20 dB, broken at the OTA input by large L and C
vdd vdd 0 {vdd}

* The stage 2 network is repeated here around ota_fc and cmfb so that the loops can be
* opened. It matches cells/stage2.spice, with the Cin2 units and the nine switched Cf2
* units lumped. ofs holds the outputs apart by a DC source in the feedback taps.
.subckt s2net vdd vss inp inn gain_b gain_g rst_b vcm ib_ota ib_cm ap an sump sumn cmc_ota cmc_fb outp outn params: ofs=0
xcinp inp sump sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcinn inn sumn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcfp fbn sump sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfn fbp sumn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfxp sump platep sky130_fd_pr__cap_mim_m3_1 w=21.06 l=21.06
xcfxn sumn platen sky130_fd_pr__cap_mim_m3_1 w=21.06 l=21.06
xnfbp platep gain_b fbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfbp platep gain_g fbn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnfbn platen gain_b fbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfbn platen gain_g fbp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpkp platep gain_g vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xppkp platep gain_b vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpkn platen gain_g vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xppkn platen gain_b vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprap sump midp midp midp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprbp fbn midp midp midp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpran sumn midn midn midn sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprbn fbp midn midn midn sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprsp sump rst_b fbn fbn sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprsn sumn rst_b fbp fbp sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprmp midp rst_b fbn fbn sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprmn midn rst_b fbp fbp sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xccmp outp vss sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
xccmn outn vss sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
xota vdd vss ap an outp outn cmc_ota ib_ota ota_fc
xcmfb vdd vss outp outn vcm cmc_fb ib_cm cmfb
cwfp sump fbn 0.5f
cwfn sumn fbp 0.5f
cwsp sump vss 10f
cwsn sumn vss 10f
cwop outp vss 10f
cwon outn vss 10f
* stands for the OTA input capacitance that the break takes off the summing nodes
cinp sump vss 1p
cinn sumn vss 1p
vofp outp fbp dc {ofs/2}
vofn fbn outn dc {ofs/2}

* demodulator sampling capacitor, 1 pF across the outputs through its switches
xnsp outp vdd sp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsn outn vdd sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs sp sn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
cwsap sp vss 20f
cwsan sn vss 20f
.ends s2net

* bias and references
ven en_s 0 {vdd}
ren en_s en 1k
vbg bg_s 0 {vdd}
rbg bg_s bg_ok 1k
xbias1 vdd 0 en bg_ok ibo1 ibc1 ibo2 ibc2 ibo3 ibc3 bias_ok1 bias
xbias2 vdd 0 en bg_ok ibo4 ibc4 ibo5 ibc5 ibo6 ibc6 bias_ok2 bias
xref vdd 0 vcm vmid vref

* static controls; g20 = 1 puts gain_g high
vhi hi 0 {vdd}
vlo lo 0 0

* stage 1 output stand-in, 1 kOhm a side
vs1 s1_s 0 {0.4*vdd}
rs1p s1_s s1p 1k
rs1n s1_s s1n 1k
* differential loop, 20 dB
xd1 vdd 0 s1p s1n lo hi hi vcm ibo1 ibc1 ad1p ad1n sd1p sd1n cmcd1 cmcd1 od1p od1n s2net
lbkd1p sd1p ad1p 1g
lbkd1n sd1n ad1n 1g
cinjd1p ad1p injd1p 1
cinjd1n ad1n injd1n 1
vinjd1p injd1p 0 dc 0 ac 0.5
vinjd1n injd1n 0 dc 0 ac -0.5

* differential loop, 0 dB
xd0 vdd 0 s1p s1n hi lo hi vcm ibo2 ibc2 ad0p ad0n sd0p sd0n cmcd0 cmcd0 od0p od0n s2net
lbkd0p sd0p ad0p 1g
lbkd0n sd0n ad0n 1g
cinjd0p ad0p injd0p 1
cinjd0n ad0n injd0n 1
vinjd0p injd0p 0 dc 0 ac 0.5
vinjd0n injd0n 0 dc 0 ac -0.5

* CMFB loop, 20 dB
xc1 vdd 0 s1p s1n lo hi hi vcm ibo3 ibc3 sc1p sc1n sc1p sc1n cmoc1 cmfc1 oc1p oc1n s2net
lbkc1 cmfc1 cmoc1 1g
cinjc1 cmoc1 injc1 1
vinjc1 injc1 0 dc 0 ac 1

* CMFB loop, 0 dB
xc0 vdd 0 s1p s1n hi lo hi vcm ibo4 ibc4 sc0p sc0n sc0p sc0n cmoc0 cmfc0 oc0p oc0n s2net
lbkc0 cmfc0 cmoc0 1g
cinjc0 cmoc0 injc0 1
vinjc0 injc0 0 dc 0 ac 1

* CMFB loop, 20 dB, outputs held 160 mV either side of vcm
xh1 vdd 0 s1p s1n lo hi hi vcm ibo5 ibc5 sh1p sh1n sh1p sh1n cmoh1 cmfh1 oh1p oh1n s2net ofs=0.32
lbkh1 cmfh1 cmoh1 1g
cinjh1 cmoh1 injh1 1
vinjh1 injh1 0 dc 0 ac 1

* CMFB loop, 0 dB, outputs held 160 mV either side of vcm
xh0 vdd 0 s1p s1n hi lo hi vcm ibo6 ibc6 sh0p sh0n sh0p sh0n cmoh0 cmfh0 oh0p oh0n s2net ofs=0.32
lbkh0 cmfh0 cmoh0 1g
cinjh0 cmoh0 injh0 1
vinjh0 injh0 0 dc 0 ac 1

.control
set num_threads=1
save v(ad1p) v(ad1n) v(sd1p) v(sd1n) v(ad0p) v(ad0n) v(sd0p) v(sd0n) v(cmfc1) v(cmoc1) v(cmfc0) v(cmoc0) v(cmfh1) v(cmoh1) v(cmfh0) v(cmoh0) v(od1p) v(od1n) v(oh1p) v(oh1n)
op
let split_v = v(oh1p)-v(oh1n)
let cm_d1 = (v(od1p)+v(od1n))/2
let in_cm_d1 = (v(ad1p)+v(ad1n))/2
echo "ota_out_cm_v = $&cm_d1"
echo "ota_in_cm_v = $&in_cm_d1"
echo "held_split_v = $&split_v"

ac dec 40 10 1g

let td1 = -(v(sd1p)-v(sd1n))/(v(ad1p)-v(ad1n))
let md1 = abs(td1)
let pd1 = 180/pi*cph(td1)
meas ac fd1 when md1=1 fall=1
meas ac qd1 find pd1 at=fd1
let pm_d1 = 180 + qd1
echo "pm_d1_deg = $&pm_d1"
echo "ugf_d1_hz = $&fd1"

let td0 = -(v(sd0p)-v(sd0n))/(v(ad0p)-v(ad0n))
let md0 = abs(td0)
let pd0 = 180/pi*cph(td0)
meas ac fd0 when md0=1 fall=1
meas ac qd0 find pd0 at=fd0
let pm_d0 = 180 + qd0
echo "pm_d0_deg = $&pm_d0"
echo "ugf_d0_hz = $&fd0"

let tc1 = -v(cmfc1)/v(cmoc1)
let mc1 = abs(tc1)
let pc1 = 180/pi*cph(tc1)
meas ac fc1 when mc1=1 fall=1
meas ac qc1 find pc1 at=fc1
let pm_c1 = 180 + qc1
echo "pm_c1_deg = $&pm_c1"
echo "ugf_c1_hz = $&fc1"

let tc0 = -v(cmfc0)/v(cmoc0)
let mc0 = abs(tc0)
let pc0 = 180/pi*cph(tc0)
meas ac fc0 when mc0=1 fall=1
meas ac qc0 find pc0 at=fc0
let pm_c0 = 180 + qc0
echo "pm_c0_deg = $&pm_c0"
echo "ugf_c0_hz = $&fc0"

let th1 = -v(cmfh1)/v(cmoh1)
let mh1 = abs(th1)
let ph1 = 180/pi*cph(th1)
meas ac fh1 when mh1=1 fall=1
meas ac qh1 find ph1 at=fh1
let pm_h1 = 180 + qh1
echo "pm_h1_deg = $&pm_h1"
echo "ugf_h1_hz = $&fh1"

let th0 = -v(cmfh0)/v(cmoh0)
let mh0 = abs(th0)
let ph0 = 180/pi*cph(th0)
meas ac fh0 when mh0=1 fall=1
meas ac qh0 find ph0 at=fh0
let pm_h0 = 180 + qh0
echo "pm_h0_deg = $&pm_h0"
echo "ugf_h0_hz = $&fh0"

let pm_diff_deg = pm_d1
if pm_d0 < pm_diff_deg
  let pm_diff_deg = pm_d0
end
let pm_cmfb_deg = pm_c1
if pm_c0 < pm_cmfb_deg
  let pm_cmfb_deg = pm_c0
end
if pm_h1 < pm_cmfb_deg
  let pm_cmfb_deg = pm_h1
end
if pm_h0 < pm_cmfb_deg
  let pm_cmfb_deg = pm_h0
end
echo "pm_diff_deg = $&pm_diff_deg"
echo "pm_cmfb_deg = $&pm_cmfb_deg"
.endc
.end
