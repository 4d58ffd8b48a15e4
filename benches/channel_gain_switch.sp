habchop channel: calibration at 60 dB, then g60 to 0 and the search again at 40 dB
* The first 1.6255 ms are the channel bench's sequence and windows at 60 dB, with
* 0.2 pF on clk. g60 falls at tswitch, the logic pulses rst2 and searches again
* with the source on, and from the second done (2.4755 ms) we read the 40 dB
* offset with the source at 0, then the output with the source on.

.include $ROOT/cells/stage1.spice
.include $ROOT/cells/stage2.spice
.include $ROOT/cells/habchop.spice

.param vinn = 0
.param vgate = 0.9
.param vsig = 0.32m
.param ten = 20u
.param tzero = 0.9255m
.param tsignal = 1.2255m
.param tswitch = 1.6255m
.param tzero2 = 2.4755m
.param tsignal2 = 2.7755m
.param tstop = 3.1755m

* supply
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1

* sensor; the source is on during both searches and at 0 from each done for
* the offset
vinn inn_s 0 {vinn}
rinn inn_s inn 20
vsig det_s inn pwl(0 {vsig} {tzero} {vsig} {tzero + 1u} 0 {tsignal} 0 {tsignal + 1u} {vsig}
+ {tzero2} {vsig} {tzero2 + 1u} 0 {tsignal2} 0 {tsignal2 + 1u} {vsig})
xdet inp vg det_s vss_b sky130_fd_pr__nfet_01v8 w=5 l=1.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
vvss_b vss_b 0 0
vgate vg_s 0 {vgate + vinn}
rgate vg_s vg 10k

* clock, enable and gain pins through their source resistance and pad load
vclk clk_s 0 pulse(0 {vdd} 0.5u 2n 2n 1.5605u 3.125u)
rclk clk_s clk 1k
cclk clk 0 0.2p
ven en_s 0 pwl(0 0 {ten} 0 {ten + 2n} {vdd})
ren en_s en 1k
cen en 0 0.2p
vg60 g60_s 0 pwl(0 {vdd} {tswitch} {vdd} {tswitch + 2n} 0)
rg60 g60_s g60 1k
cg60 g60 0 0.2p

* channel and its 10 pF load
xtop vdd 0 inp inn clk en g60 out ref done trim_end habchop
cload out 0 10p

.csparam ten = {ten}
.csparam tswitch = {tswitch}
.csparam tstop = {tstop}

.control
set num_threads=1
save v(out) v(ref) v(done) i(vsup) v(xtop.rst1) v(xtop.rst2) v(xtop.t6) v(xtop.t5) v(xtop.t4) v(xtop.t3) v(xtop.t2) v(xtop.t1) v(xtop.t0)
tran 50n $&tstop 0 250n

let dout = v(out) - v(ref)
let code = 64*(v(xtop.t6) gt 0.8) + 32*(v(xtop.t5) gt 0.8) + 16*(v(xtop.t4) gt 0.8) + 8*(v(xtop.t3) gt 0.8) + 4*(v(xtop.t2) gt 0.8) + 2*(v(xtop.t1) gt 0.8) + (v(xtop.t0) gt 0.8)
let done = v(done)

* waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata gain_switch_wave.txt dout done code

* first search at 60 dB, as in the channel bench
meas tran t_done when v(done)=0.8 rise=1
meas tran t_release when v(xtop.rst1)=0.8 fall=1
meas tran code_60 find code at=1.62m
let t_before = t_release + 170u
meas tran v_before_60 find dout at=$&t_before
meas tran v_zero_60 avg dout from=1.1255m to=1.2255m
meas tran v_read_60 avg dout from=1.5255m to=1.6255m

* second search: done must fall and rst2 must pulse after the change
meas tran t_fall when v(done)=0.8 fall=1
meas tran t_rst2_on when v(xtop.rst2)=0.8 rise=1 from=1.6255m
meas tran t_rst2_off when v(xtop.rst2)=0.8 fall=1 from=1.6255m
meas tran t_done2 when v(done)=0.8 rise=2
meas tran done_low max v(done) from=1.70m to=2.45m
let t_before2 = t_rst2_on + 170u
meas tran v_before_40 find dout at=$&t_before2
meas tran code_40 find code at=3.17m

* 40 dB offset with the source at 0, then readout
meas tran v_zero_40 avg dout from=2.6755m to=2.7755m
meas tran v_read_40 avg dout from=3.0755m to=3.1755m

let gain_lin_60 = (v_read_60 - v_zero_60) / 0.32m
let gain_lin_40 = (v_read_40 - v_zero_40) / 0.32m
let readout_60_mv = v_read_60 * 1e3
let readout_40_mv = v_read_40 * 1e3
let gain_60_db = 20 * log10(gain_lin_60)
let gain_40_db = 20 * log10(gain_lin_40)
let offset_60_uv = abs(v_zero_60) / gain_lin_60 * 1e6
let offset_40_uv = abs(v_zero_40) / gain_lin_40 * 1e6
let offset_before_60_uv = v_before_60 / gain_lin_60 * 1e6
let offset_before_40_uv = v_before_40 / gain_lin_40 * 1e6
let cal_ms = (t_done - ten) * 1e3
let cal2_ms = (t_done2 - tswitch) * 1e3
let fall_us = (t_fall - tswitch) * 1e6
let rst2_pulse_us = (t_rst2_off - t_rst2_on) * 1e6
let done_fell = (t_fall gt tswitch) * (t_fall lt t_done2) * (done_low lt 0.2)
let trim_code_60 = code_60
let trim_code_40 = code_40

echo "readout_60_mv = $&readout_60_mv"
echo "gain_60_db = $&gain_60_db"
echo "offset_60_uv = $&offset_60_uv"
echo "offset_before_60_uv = $&offset_before_60_uv"
echo "trim_code_60 = $&trim_code_60"
echo "cal_ms = $&cal_ms"
echo "readout_40_mv = $&readout_40_mv"
echo "gain_40_db = $&gain_40_db"
echo "offset_40_uv = $&offset_40_uv"
echo "offset_before_40_uv = $&offset_before_40_uv"
echo "trim_code_40 = $&trim_code_40"
echo "cal2_ms = $&cal2_ms"
echo "done_fall_us = $&fall_us"
echo "rst2_pulse_us = $&rst2_pulse_us"
echo "done_fell = $&done_fell"
.endc
.end
