habchop channel at 40 dB: g60 low from the start, calibration through the logic
* As the channel bench, with g60 tied low. The logic runs the 60 dB search, then
* the 40 dB one at once, and raises done a single time after it.

.include $ROOT/cells/stage1.spice
.include $ROOT/cells/stage2.spice
.include $ROOT/cells/habchop.spice

.param vinn = 0
.param vgate = 0.9
.param vsig = 0.32m
.param ten = 20u
.param tzero = 1.7255m
.param tsignal = 2.0255m
.param tstop = 2.4255m
.csparam tstop = {tstop}
.csparam vsupply = {vdd}

* supply
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1

* sensor: detector response behind the 5/1.2 um channel, gate on a bench pin
vinn inn_s 0 {vinn}
rinn inn_s inn 20
vsig det_s inn pwl(0 {vsig} {tzero} {vsig} {tzero + 1u} 0 {tsignal} 0 {tsignal + 1u} {vsig})
xdet inp vg det_s vss_b sky130_fd_pr__nfet_01v8 w=5 l=1.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
vvss_b vss_b 0 0
vgate vg_s 0 {vgate + vinn}
rgate vg_s vg 10k

* clock, enable and gain pins through their source resistance
* clk has no pad capacitance, because its RC tail cost the solver about 20 small
* steps at every edge and the logic's input sees the same edge without it.
vclk clk_s 0 pulse(0 {vdd} 0.5u 2n 2n 1.5605u 3.125u)
rclk clk_s clk 1k
ven en_s 0 pwl(0 0 {ten} 0 {ten + 2n} {vdd})
ren en_s en 1k
cen en 0 0.2p
vg60 g60_s 0 0
rg60 g60_s g60 1k

* channel and its 10 pF load
xtop vdd 0 inp inn clk en g60 out ref done trim_end habchop
cload out 0 10p

.control
set num_threads=1
save v(out) v(ref) v(done) v(xtop.det_on) v(trim_end) v(xtop.t6) v(xtop.t5) v(xtop.t4) v(xtop.t3) v(xtop.t2) v(xtop.t1) v(xtop.t0)
tran 50n $&tstop 0 250n

let dout = v(out) - v(ref)
let code = 64*(v(xtop.t6) gt 0.8) + 32*(v(xtop.t5) gt 0.8) + 16*(v(xtop.t4) gt 0.8) + 8*(v(xtop.t3) gt 0.8) + 4*(v(xtop.t2) gt 0.8) + 2*(v(xtop.t1) gt 0.8) + (v(xtop.t0) gt 0.8)

* calibration time and code
meas tran t_done when v(done)=0.8 rise=1
meas tran t_connect when v(xtop.det_on)=0.8 rise=1
let cal_ms = (t_done - 20u) * 1e3
let connect_ms = (t_connect - 20u) * 1e3

* time that done spends low after its first rise, which is zero when it rises once
meas tran done_area integ v(done) from=$&t_done to=$&tstop
let done_low_us = 1e6 * ((tstop - t_done) - done_area / vsupply)
meas tran code_end find code at=2.42m
meas tran range_end find v(trim_end) at=2.42m

* The output shows each chopper period's samples from the next bank swap on,
* 3.1 us into the following period (done at 1.7255 ms, periods of 50 us), and
* each capacitor keeps a share beta of its old value at every sample. Each window
* spans two periods, so it holds one swap of each bank. The offset window holds
* the fifth and sixth periods after the detector is connected at 0 V, and the
* readout window the seventh and eighth after the source steps to 0.32 mV.
meas tran v_zero avg dout from=1.9255m to=2.0255m
meas tran v_read avg dout from=2.3255m to=2.4255m

let gain_lin = (v_read - v_zero) / 0.32m
let readout_mv = v_read * 1e3
let gain_db = 20 * log10(gain_lin)
let offset_uv = abs(v_zero) / gain_lin * 1e6
let trim_code = code_end
let trim_end = range_end gt 0.8

echo "readout_mv = $&readout_mv"
echo "gain_db = $&gain_db"
echo "offset_uv = $&offset_uv"
echo "trim_code = $&trim_code"
echo "trim_end = $&trim_end"
echo "cal_ms = $&cal_ms"
echo "connect_ms = $&connect_ms"
echo "done_low_us = $&done_low_us"
.endc
.end
