noise_fold: held-output noise of the channel with a seeded input-noise source
* ngspice devices are silent in transient, so a seeded source of 100 nV/rtHz, white
* to about 1 MHz, in series with the detector stands for the stage's own noise. It
* starts after done; benches/noise_fold.py reads the held value once a chopper
* period and gives its low-frequency density referred to the input.

.include $ROOT/cells/stage1.spice
.include $ROOT/cells/stage2.spice
.include $ROOT/cells/habchop.spice

.param vinn = 0
.param vgate = 0.9
.param vsig = 0.32m
.param ten = 20u
.param tstop = 10.3m
.csparam tstop = {tstop}

* supply
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1

* sensor: detector response and the noise source behind the 5/1.2 um channel
vinn inn_s 0 {vinn}
rinn inn_s inn 20
vsig det_s noise {vsig}
.include $ROOT/build/noise_fold/input_noise.inc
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
save v(out) v(ref) v(done) v(xtop.bank) v(noise) v(inn)
tran 50n $&tstop 0 250n

meas tran t_done when v(done)=0.8 rise=1
let cal_ms = (t_done - 20u) * 1e3
echo "cal_ms = $&cal_ms"

let dout = v(out) - v(ref)
let bank = v(xtop.bank)
let source = v(noise) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata noise_fold.txt dout bank source
.endc
.end
