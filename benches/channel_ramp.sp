habchop channel on a slow supply ramp, en tied to vdd

.include $ROOT/cells/stage1.spice
.include $ROOT/cells/stage2.spice
.include $ROOT/cells/habchop.spice

.param vinn = 0
.param vgate = 0.9
.param vsig = 0.32m
.param tramp = 10m
.param vknee = 1.2
.param tknee = 0.5m
.param tslow = {(vdd - vknee) / vdd * tramp}

.csparam vlogic = {0.5*vdd}
.csparam vsig_on = {vsig}
.csparam tlimit = {tknee + tslow + 3m}

* The supply reaches vknee quickly, well below the bias_ok threshold, then
* rises at the slope of a tramp ramp from 0. The fast part saves CPU time and
* is covered by the start-up bench's fast ramps.
vsup vdd_s 0 pwl(0 0 5u 0 {5u + tknee} {vknee} {5u + tknee + tslow} {vdd})
rsup vdd_s vdd 1

* sensor: detector response behind the 5/1.2 um channel, gate on a bench pin
vinn inn_s 0 {vinn}
rinn inn_s inn 20
vsig det_s inn pwl(0 {vsig} 1 {vsig})
xdet inp vg det_s vss_b sky130_fd_pr__nfet_01v8 w=5 l=1.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
vvss_b vss_b 0 0
vgate vg_s 0 {vgate + vinn}
rgate vg_s vg 10k

* clock through its source resistance and pad load; en and g60 tied to vdd
vclk clk_s 0 pulse(0 {vdd} 0.5u 2n 2n 1.5605u 3.125u)
rclk clk_s clk 1k
cclk clk 0 0.2p
ren vdd en 1k
cen en 0 0.2p
rg60 vdd g60 1k

* channel and its 10 pF load
xtop vdd 0 inp inn clk en g60 out ref done trim_end habchop
cload out 0 10p

.control
set num_threads=1
save v(out) v(ref) v(done) v(vdd) i(vsup) v(xtop.bias_ok) v(xtop.strobe) v(xtop.rst1)
+ v(xtop.t6) v(xtop.t5) v(xtop.t4) v(xtop.t3) v(xtop.t2) v(xtop.t1) v(xtop.t0)

* first leg, up to done
* done comes whenever bias_ok lets the search start, so we pause there and
* place the source step and the windows from it.
stop when v(done) > $&vlogic
tran 50n $&tlimit 0 250n
delete all

* A run that never reaches done ends at tlimit, and this measure fails.
meas tran t_done when v(done)=$&vlogic rise=1

* start of the search as the logic saw it, the last release before done
meas tran t_ok when v(xtop.bias_ok)=$&vlogic rise=last
meas tran t_release when v(xtop.rst1)=$&vlogic fall=last
meas tran t_strobe when v(xtop.strobe)=$&vlogic rise=1 td=$&t_release

* supply at those edges
* Found by crossing rather than at the times above, because $& rounds a time
* and the one at done can fall past the last point of the first leg.
meas tran ok_vdd find v(vdd) when v(xtop.bias_ok)=$&vlogic rise=last
meas tran strobe_vdd find v(vdd) when v(xtop.strobe)=$&vlogic rise=1 td=$&t_release
meas tran done_vdd find v(vdd) when v(done)=$&vlogic rise=1

* offset at mid code, in the second period of the first bit before its decision
let t_before = t_release + 170u
meas tran out_before find v(out) at=$&t_before
meas tran ref_before find v(ref) at=$&t_before

* second leg: readout over the seventh and eighth periods after done, then the
* source steps to 0 and the offset is read over the eighth and ninth periods after
* that, once the windows' averaging has settled
let t_read = t_done + 300u
let t_read_end = t_done + 400u
let t_step = t_done + 400u
let t_step_end = t_step + 1u
let t_zero = t_step + 350u
let t_zero_end = t_step + 450u
let t_end = t_zero_end + 5u
alter @vsig[pwl] = [ 0 $&vsig_on $&t_step $&vsig_on $&t_step_end 0 ]
stop when time > $&t_end
resume

let dout = v(out) - v(ref)
let code = 64*(v(xtop.t6) gt $&vlogic) + 32*(v(xtop.t5) gt $&vlogic) + 16*(v(xtop.t4) gt $&vlogic) + 8*(v(xtop.t3) gt $&vlogic) + 4*(v(xtop.t2) gt $&vlogic) + 2*(v(xtop.t1) gt $&vlogic) + (v(xtop.t0) gt $&vlogic)

* readout, then offset with the source at 0
meas tran v_read avg dout from=$&t_read to=$&t_read_end
meas tran v_max max dout from=$&t_read to=$&t_read_end
meas tran v_min min dout from=$&t_read to=$&t_read_end
meas tran v_zero avg dout from=$&t_zero to=$&t_zero_end
meas tran i_avg avg i(vsup) from=$&t_read to=$&t_read_end
let t_code = t_zero_end
meas tran code_end find code at=$&t_code

let gain_lin = (v_read - v_zero) / vsig_on
let readout_mv = v_read * 1e3
let gain_db = 20 * log10(gain_lin)
let offset_uv = abs(v_zero) / gain_lin * 1e6
let offset_before_uv = (out_before - ref_before) / gain_lin * 1e6
let cal_ms = (t_done - t_ok) * 1e3
let idd_ua = -i_avg * 1e6
let ripple_up = v_max - v_read
let ripple_down = v_read - v_min
let ripple_mv = 1e3 * (ripple_up + ripple_down + abs(ripple_up - ripple_down)) / 2
let trim_code = code_end
let ok_vdd_v = ok_vdd
let strobe_vdd_v = strobe_vdd
let done_vdd_v = done_vdd
let done_ms = t_done * 1e3

echo "readout_mv = $&readout_mv"
echo "gain_db = $&gain_db"
echo "offset_uv = $&offset_uv"
echo "offset_before_uv = $&offset_before_uv"
echo "trim_code = $&trim_code"
echo "cal_ms = $&cal_ms"
echo "ok_vdd_v = $&ok_vdd_v"
echo "strobe_vdd_v = $&strobe_vdd_v"
echo "done_vdd_v = $&done_vdd_v"
echo "done_ms = $&done_ms"
echo "idd_ua = $&idd_ua"
echo "ripple_mv = $&ripple_mv"
.endc
.end
