trim: Miller buffer and trim DAC in unity gain, every code forced by .op
* Steps are referred to the channel input by the gain of both stages at 20 kHz,
* from an .ac of the signal path in one static chopper phase.

.include $ROOT/cells/stage1.spice
.include $ROOT/cells/stage2.spice

vdd vdd 0 {vdd}

* references
ven en_src 0 {vdd}
ren en_src en 1k
xbias vdd 0 en bg_ok ib_ota1 ib_cm1 ib_ota2 ib_cm2 ib_buf vdd bias_ok bias
xbandgap vdd 0 en itrim bg_ok bandgap
xvref vdd 0 vcm vmid vref

* both stages at 60 dB: detector on, c1 phase, resets released
vhi hi_s 0 {vdd}
vlo lo_s 0 0
rdet hi_s det_on 1k
rc1 hi_s c1 1k
rc2b hi_s c2b 1k
rg20 hi_s g20 1k
rshort lo_s short_in 1k
rc1b lo_s c1b 1k
rc2 lo_s c2 1k
rrst1 lo_s rst1 1k
rrst2 lo_s rst2 1k
vinn inn 0 0
vsig inp inn dc 0 ac 1
xs1 vdd 0 inp inn det_on short_in c1 c1b c2 c2b rst1 vcm ib_ota1 ib_cm1 o1p o1n stage1
xs2 vdd 0 o1p o1n rst2 g20 vcm ib_ota2 ib_cm2 o2p o2n stage2

* buffer, DAC and a closed hold switch from out to xn
xbuf vdd 0 vmid xn out ib_buf tl tr buf_miller
xdac vdd 0 t6 t5 t4 t3 t2 t1 t0 half itrim tl tr trim_dac
xholdn out vdd xn 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdp out 0 xn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cload out 0 10p

* code and half, from the logic through 1 kOhm
v6 t6_src 0 0
v5 t5_src 0 0
v4 t4_src 0 0
v3 t3_src 0 0
v2 t2_src 0 0
v1 t1_src 0 0
v0 t0_src 0 0
vh half_src 0 0
r6 t6_src t6 1k
r5 t5_src t5 1k
r4 t4_src t4 1k
r3 t3_src t3 1k
r2 t2_src t2 1k
r1 t1_src t1 1k
r0 t0_src t0 1k
rh half_src half 1k

.control
set num_threads=1

* path gain at the chopper frequency
ac lin 1 20k 20k
let gain_ac = abs(v(o2p) - v(o2n))
setplot const
let path_gain = ac1.gain_ac
destroy ac1

op
setplot const
let vsupply = op1.v(vdd)
let vo = vector(128)
let margin = vector(128)
let vhalf = 0
let code = 0

* all 128 codes
while code lt 128
  let rest = code
  alter v6 dc = vsupply*floor(rest/64)
  let rest = rest - 64*floor(rest/64)
  alter v5 dc = vsupply*floor(rest/32)
  let rest = rest - 32*floor(rest/32)
  alter v4 dc = vsupply*floor(rest/16)
  let rest = rest - 16*floor(rest/16)
  alter v3 dc = vsupply*floor(rest/8)
  let rest = rest - 8*floor(rest/8)
  alter v2 dc = vsupply*floor(rest/4)
  let rest = rest - 4*floor(rest/4)
  alter v1 dc = vsupply*floor(rest/2)
  let rest = rest - 2*floor(rest/2)
  alter v0 dc = vsupply*rest
  op
  let vo[code] = v(out)
  let tail1 = v(xbuf.s1) - @m.xbuf.xnt1.msky130_fd_pr__nfet_01v8[vdsat]
  let tail2 = v(xbuf.s2) - @m.xbuf.xnt2.msky130_fd_pr__nfet_01v8[vdsat]
  let pair1 = v(tl) - v(xbuf.s1) - @m.xbuf.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let pair2 = v(tr) - v(xbuf.s2) - @m.xbuf.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let tails = tail1*(tail1 lt tail2) + tail2*(tail1 ge tail2)
  let pairs = pair1*(pair1 lt pair2) + pair2*(pair1 ge pair2)
  let margin[code] = tails*(tails lt pairs) + pairs*(tails ge pairs)
  destroy $curplot
  setplot const
  let code = code + 1
end

* half at mid code
alter v6 dc = vsupply
alter v5 dc = 0
alter v4 dc = 0
alter v3 dc = 0
alter v2 dc = 0
alter v1 dc = 0
alter v0 dc = 0
alter vh dc = vsupply
op
let vhalf[0] = v(out)
destroy $curplot
setplot const

let steps = vo[1,127] - vo[0,126]
let scale = 1e6/path_gain
let path_gain_db = 20*log10(path_gain)
let trim_step_uv = scale*(vo[127] - vo[0])/127
let trim_step_max_uv = scale*maximum(steps)
let trim_step_min_uv = scale*minimum(steps)
* range ends from the balanced DAC, which is code 1000000 with the half cell on
let trim_low_uv = scale*abs(vo[0] - vhalf)
let trim_high_uv = scale*abs(vo[127] - vhalf)
let trim_span_uv = trim_low_uv*(trim_low_uv lt trim_high_uv) + trim_high_uv*(trim_low_uv ge trim_high_uv)
let trim_half_uv = scale*abs(vhalf - vo[64])
let pair_margin_code0_mv = 1000*margin[0]
let pair_margin_code127_mv = 1000*margin[127]
echo "path_gain_db = $&path_gain_db"
echo "trim_step_uv = $&trim_step_uv"
echo "trim_step_max_uv = $&trim_step_max_uv"
echo "trim_step_min_uv = $&trim_step_min_uv"
echo "trim_low_uv = $&trim_low_uv"
echo "trim_high_uv = $&trim_high_uv"
echo "trim_span_uv = $&trim_span_uv"
echo "trim_half_uv = $&trim_half_uv"
echo "pair_margin_code0_mv = $&pair_margin_code0_mv"
echo "pair_margin_code127_mv = $&pair_margin_code127_mv"
.endc
.end
