demod_window: averaged sample of stage 2 through the window resistors, step answer and track
* Stage 2 at 20 dB, driven by a chopped stand-in for stage 1, feeds sh_demod and the
* buffer. Stage 2 is released two clk periods into period 2, with track high through
* period 3, and the held output steps from 0.16 to 0.32 V at the chopper edge of period 8.
* The stand-in's sign follows the chopper phases c1 and c2 of phasegen, so it flips
* where the real chopper does, after phasegen's delay.

.include $ROOT/cells/stage2.spice

.param t0 = 2u
.param tper = 50u
.param tclk = 3.125u
.param tedge = 150p
.param tstep = {t0 + 8*tper + 0.2u}
.param trelease = {t0 + 2*tper + 2*tclk}

vdd vdd 0 {vdd}

* references
ven en_src 0 {vdd}
ren en_src en 1k
xbias vdd 0 en bg_ok vdd vdd ib_ota2 ib_cm2 ib_buf vdd bias_ok bias
xbandgap vdd 0 en itrim bg_ok bandgap
xvref vdd 0 vcm vmid vref

* stage 1 stand-in: 16 then 32 mV chopped, settling in 0.8 us like stage 1
vamp amp 0 pwl(0 0 {t0} 0 {t0 + tedge} 16m {tstep} 16m {tstep + tedge} 32m)
bs1p s1p 0 v = 0.72 + 0.5*v(amp)*(v(c1) - v(c2))/{vdd}
bs1n s1n 0 v = 0.72 - 0.5*v(amp)*(v(c1) - v(c2))/{vdd}
rs1p s1p o1p_f 1k
rs1n s1n o1n_f 1k
cs1p o1p_f 0 800p
cs1n o1n_f 0 800p
es1p o1p 0 o1p_f 0 1
es1n o1n 0 o1n_f 0 1

* stage 2 at 20 dB
vhi hi_s 0 {vdd}
vlo lo_s 0 0
rg20 hi_s g20 1k
vrst2 rst2_s 0 pwl(0 {vdd} {trelease} {vdd} {trelease + tedge} 0)
rrst2 rst2_s rst2 1k
xs2 vdd 0 o1p o1n rst2 g20 vcm ib_ota2 ib_cm2 o2p o2n stage2
cw_o2p o2p 0 15f
cw_o2n o2n 0 15f

* logic phases through 1 kOhm: chop for counts 0 to 7, sa counts 2 to 7, sb 10 to 15, bank at 1, track through the end of the
* second period after the release
vchop chop_s 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tper/2 - tedge} {tper})
vsa sa_s 0 pulse(0 {vdd} {t0 + 2*tclk} {tedge} {tedge} {6*tclk - tedge} {tper})
vsb sb_s 0 pulse(0 {vdd} {t0 + 10*tclk} {tedge} {tedge} {6*tclk - tedge} {tper})
vbank bank_s 0 pulse(0 {vdd} {t0 + tclk} {tedge} {tedge} {tper - tedge} {2*tper})
vtrack track_s 0 pwl(0 {vdd} {t0 + 4*tper} {vdd} {t0 + 4*tper + tedge} 0)
rchop chop_s chop 1k
rsa sa_s sa 1k
rsb sb_s sb 1k
rbank bank_s bank 1k
rtrack track_s track 1k
xphase vdd 0 chop sa sb bank track c1 c1b c2 c2b sa0 sa0b sb0 sb0b h0 h0b sa1 sa1b sb1 sb1b h1 h1b tk tkb phasegen

* demodulator and buffer; the trim DAC is left out, so tl and tr stay balanced
xdemod vdd 0 o2p o2n xn out sa0 sa0b sb0 sb0b h0 h0b sa1 sa1b sb1 sb1b h1 h1b tk tkb sh_demod
xbuf vdd 0 vmid xn out ib_buf tl tr buf_miller
cload out 0 10p

* Gear, because the trapezoidal rule leaves an alternating error of several mV on
* the switch gates and plates in this deck, with the old demodulator as well
.options method=gear

.control
set num_threads=1
save v(out) v(vmid) v(sa0) v(sb0) v(h0) v(sa1) v(sb1) v(h1)
tran 20n 1.052m 0 200n

let t0 = 2u
let tper = 50u
let tclk = 3.125u

* each period's held value, averaged from count 4 to count 6, clear of every edge
let held = vector(21)*0
let m = 1
repeat 20
  let t1 = t0 + m*tper + 4*tclk
  let t2 = t0 + m*tper + 6*tclk
  meas tran h avg v(out) from=$&t1 to=$&t2
  meas tran r avg v(vmid) from=$&t1 to=$&t2
  let held[m] = h - r
  let m = m + 1
end

* each bank against its own settled value
let step = held[19] - held[7]
let err = vector(21)*0
let m = 1
repeat 20
  let final = held[20]
  if m % 2 = 1
    let final = held[19]
  end
  let err[m] = (held[m] - final)/step
  let m = m + 1
end

* from the tracked windows of periods 2 and 3 on, against the settled value
let dev = vector(4)
let dev[0] = held[3] - held[7]
let dev[1] = held[4] - held[8]
let dev[2] = held[5] - held[7]
let dev[3] = held[6] - held[8]
let track_err_pct = 100*vecmax(abs(dev))/held[7]

* held output within 0.1 % from the bank swap after the last sample outside it
let last = 8
let m = 9
repeat 12
  if abs(err[m]) > 1e-3
    let last = m
  end
  let m = m + 1
end
let settle_periods = last - 8 + 1 + (tclk - 0.2u)/tper

* share kept, and the RC and noise bandwidth it stands for over the 18.75 us window.
* A bank samples every second period, so beta^4 (8 periods) is the window's own 0.1 %.
let beta = abs(err[9])
let beta_next = err[11]/err[9]
let rc_us = 6*tclk/ln(1/beta)*1e6
let beta_periods = 2*ln(1e3)/ln(1/beta)
let bn_khz = (1 + beta)/(1 - beta)/(4*rc_us*1e-6)*1e-3
let ratio_rc = sqrt(bn_khz*1e3*tper)

* break before make: the most that a sampling gate and its bank's hold gate are both up
let sample0 = (v(sa0) + v(sb0) + abs(v(sa0) - v(sb0)))/2
let sample1 = (v(sa1) + v(sb1) + abs(v(sa1) - v(sb1)))/2
let both0 = (sample0 + v(h0) - abs(sample0 - v(h0)))/2
let both1 = (sample1 + v(h1) - abs(sample1 - v(h1)))/2
let overlap_v = vecmax((both0 + both1 + abs(both0 - both1))/2)

let held_mv = held[19]*1e3
echo "held_mv = $&held_mv"
echo "beta = $&beta"
echo "beta_next = $&beta_next"
echo "rc_us = $&rc_us"
echo "bn_khz = $&bn_khz"
echo "ratio_rc = $&ratio_rc"
echo "settle_periods = $&settle_periods"
echo "beta_periods = $&beta_periods"
echo "track_err_pct = $&track_err_pct"
echo "overlap_v = $&overlap_v"
let m = 9
repeat 8
  let e = err[m]
  echo "error_p$&m = $&e"
  let m = m + 1
end
.endc
.end
