channel_burst: readout before and after a 5 mV burst at the input
* The channel bench's setup with the 0.32 mV source on throughout. After done we
* read the output, raise the source to 5 mV for 200 us, which overdrives stage 2,
* and read the output again once the burst has ended.

.include $ROOT/cells/stage1.spice
.include $ROOT/cells/stage2.spice
.include $ROOT/cells/habchop.spice

.param vinn = 0
.param vgate = 0.9
.param vsig = 0.32m
.param vburst = 5m
.param ten = 20u
.param tburst = 1.3275m
.param tend = 1.5275m
.param tstop = 2.0275m
.csparam tstop = {tstop}

* supply
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1

* sensor: detector response behind the 5/1.2 um channel, gate on a bench pin
vinn inn_s 0 {vinn}
rinn inn_s inn 20
vsig det_s inn pwl(0 {vsig} {tburst} {vsig} {tburst + 1u} {vburst} {tend - 1u} {vburst} {tend} {vsig})
xdet inp vg det_s vss_b sky130_fd_pr__nfet_01v8 w=5 l=1.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
vvss_b vss_b 0 0
vgate vg_s 0 {vgate + vinn}
rgate vg_s vg 10k

* clock, enable and gain pins through their source resistance
vclk clk_s 0 pulse(0 {vdd} 0.5u 2n 2n 1.5605u 3.125u)
rclk clk_s clk 1k
ven en_s 0 pwl(0 0 {ten} 0 {ten + 2n} {vdd})
ren en_s en 1k
cen en 0 0.2p
vg60 g60_s 0 {vdd}
rg60 g60_s g60 1k

* channel and its 10 pF load
xtop vdd 0 inp inn clk en g60 out ref done trim_end habchop
cload out 0 10p

.control
set num_threads=1
save v(out) v(ref) v(done)
tran 50n $&tstop 0 250n

let dout = v(out) - v(ref)
meas tran t_done when v(done)=0.8 rise=1
let cal_ms = (t_done - 20u) * 1e3

* Periods start at 0.0255 ms + n 50 us, done at period 18. The first window holds
* periods 24 and 25, the seventh and eighth after the detector is connected. The
* burst runs from 2 us into period 26 to 2 us into period 30, and the second window
* starts 8 periods after the burst's end and spans two periods, one swap of each
* bank. Each capacitor has then sampled four times since the burst.
meas tran v_before avg dout from=1.2255m to=1.3255m
meas tran v_after avg dout from=1.9275m to=2.0275m
meas tran v_peak max dout from=1.3255m to=1.5755m

let before_mv = v_before * 1e3
let after_mv = v_after * 1e3
let peak_mv = v_peak * 1e3
let burst_shift_db = abs(20 * log10(v_after / v_before))

echo "cal_ms = $&cal_ms"
echo "before_mv = $&before_mv"
echo "after_mv = $&after_mv"
echo "peak_mv = $&peak_mv"
echo "burst_shift_db = $&burst_shift_db"
.endc
.end
