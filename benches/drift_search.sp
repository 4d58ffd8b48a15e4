drift bench: trim search at 27 C through the logic, detector with no response
.include @header@
.include @netlist@
.include @cells@
.temp 27

.param vinn = 0
.param vgate = 0.9
.param ten = 20u
.param tstop = 0.94m

* supply
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1

* detector with no response
vinn inn_s 0 {vinn}
rinn inn_s inn 20
xdet inp vg inn vss_b sky130_fd_pr__nfet_01v8 w=5 l=1.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
vvss_b vss_b 0 0
vgate vg_s 0 {vgate + vinn}
rgate vg_s vg 10k

* clock, enable and gain pins; clk without pad capacitance, as in the channel bench
vclk clk_s 0 pulse(0 {vdd} 0.5u 2n 2n 1.5605u 3.125u)
rclk clk_s clk 1k
ven en_s 0 pwl(0 0 {ten} 0 {ten + 2n} {vdd})
ren en_s en 1k
cen en 0 0.2p
vg60 g60_s 0 {vdd}
rg60 g60_s g60 1k

xtop vdd 0 inp inn clk en g60 out ref done trim_end habchop
cload out 0 10p

.csparam tstop = {tstop}

.control
set num_threads=1
save v(done) v(xtop.t6) v(xtop.t5) v(xtop.t4) v(xtop.t3) v(xtop.t2) v(xtop.t1) v(xtop.t0)
tran 50n $&tstop 0 250n

* code one clk period after done and again at the end
let code = 64*(v(xtop.t6) gt 0.8) + 32*(v(xtop.t5) gt 0.8) + 16*(v(xtop.t4) gt 0.8) + 8*(v(xtop.t3) gt 0.8) + 4*(v(xtop.t2) gt 0.8) + 2*(v(xtop.t1) gt 0.8) + (v(xtop.t0) gt 0.8)
meas tran t_done when v(done)=0.8 rise=1
let t_code = t_done + 3.125u
let t_end = tstop - 1u
meas tran code_found find code at=$&t_code
meas tran code_last find code at=$&t_end
echo "figure t_done $&t_done"
echo "figure code $&code_found"
echo "figure code_last $&code_last"
echo "figure done 1"
.endc
.end
