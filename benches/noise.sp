stage 1 input-referred noise at 20 kHz, chopper held in phase c1
.include $ROOT/cells/stage1.spice
.include $ROOT/cells/stage2.spice

vdd vdd 0 {vdd}

* bias and references
ven en_s 0 {vdd}
ren en_s en 1k
vbg bg_s 0 {vdd}
rbg bg_s bg_ok 1k
xbias vdd 0 en bg_ok ib_ota1 ib_cm1 ib_ota2 ib_cm2 vdd vdd bias_ok bias
xref vdd 0 vcm vmid vref

* static controls: detector on, short off, c1 phase, resets released, 20 dB
vhi hi_s 0 {vdd}
rdet hi_s det_on 100
rc1 hi_s c1 100
rc2b hi_s c2b 100
rg20 hi_s g20 100
vlo lo_s 0 0
rshort lo_s short_in 100
rc1b lo_s c1b 100
rc2 lo_s c2 100
rrst1 lo_s rst1 100
rrst2 lo_s rst2 100

* input at the middle of its DC range, no detector
vinn inn 0 0.15
vsig inp inn dc 0 ac 1

xs1 vdd 0 inp inn det_on short_in c1 c1b c2 c2b rst1 vcm ib_ota1 ib_cm1 o1p o1n stage1
xs2 vdd 0 o1p o1n rst2 g20 vcm ib_ota2 ib_cm2 o2p o2n stage2

* demodulator sampling capacitor, 1 pF across the outputs through its switches
xnsp o2p hi_s sp 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsp o2p lo_s sp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsn o2n hi_s sn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsn o2n lo_s sn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcs sp sn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
cwsp sp 0 20f
cwsn sn 0 20f

.control
set num_threads=1
save v(vcm) v(o1p) v(o1n) v(o2p) v(o2n) v(xs1.sump) vdd#branch
op
let vcm_v = v(vcm)
let cm1 = (v(o1p)+v(o1n))/2
let cm2 = (v(o2p)+v(o2n))/2
let in_cm = v(xs1.sump)
echo "vcm_v = $&vcm_v"
echo "stage1_out_cm_v = $&cm1"
echo "stage2_out_cm_v = $&cm2"
echo "stage1_in_cm_v = $&in_cm"
let bench_idd_ua = -i(vdd)*1e6
echo "bench_idd_ua = $&bench_idd_ua"

ac lin 1 20k 20k
let g1 = v(o1p)-v(o1n)
let g2 = (v(o2p)-v(o2n))/(v(o1p)-v(o1n))
let g1_db = db(g1)
let g2_db = db(g2)
let gt_db = db(v(o2p)-v(o2n))
echo "stage1_gain_db = $&g1_db"
echo "stage2_gain_db = $&g2_db"
echo "total_gain_db = $&gt_db"

* .noise records nothing while a save list is active
delete all
noise v(o1p,o1n) vsig lin 1 20k 20k 1
setplot noise1
let vn_nv = inoise_spectrum*1e9
echo "vn_nv = $&vn_nv"

* largest contributors, referred to the input
let gain = onoise_spectrum/inoise_spectrum
let pair = onoise.m.xs1.xota.xpinp.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xs1.xota.xpinn.msky130_fd_pr__pfet_01v8_lvt^2
let sinks = onoise.m.xs1.xota.xnsinkp.msky130_fd_pr__nfet_01v8^2 + onoise.m.xs1.xota.xnsinkn.msky130_fd_pr__nfet_01v8^2 + onoise.m.xs1.xota.xncmcp.msky130_fd_pr__nfet_01v8^2 + onoise.m.xs1.xota.xncmcn.msky130_fd_pr__nfet_01v8^2
let tops = onoise.m.xs1.xota.xptopp.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xs1.xota.xptopn.msky130_fd_pr__pfet_01v8_lvt^2
let vn_input_pair_nv = sqrt(pair)/gain*1e9
let vn_sinks_nv = sqrt(sinks)/gain*1e9
let vn_top_sources_nv = sqrt(tops)/gain*1e9
echo "vn_input_pair_nv = $&vn_input_pair_nv"
echo "vn_sinks_nv = $&vn_sinks_nv"
echo "vn_top_sources_nv = $&vn_top_sources_nv"
.endc
.end
