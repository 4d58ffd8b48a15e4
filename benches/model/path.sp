model path: stage 1, stage 2, phasegen, sh_demod and buf_miller, chopped on the logic's counts, trim at mid code
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $MODEL_CELLS

* The input is + for chopper periods 0 to 3 and - for periods 4 to 7, so each
* bank holds both signs. The windows track fully in the first two periods of
* each sign, which leaves each read bank remembering only its own sign.
.param vsig = 0.32m
.param tclk = 3.125u
.param tstart = 6u
.param tstop = 456u
.csparam tstop = {tstop}

vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1

* references
ven en_s 0 {vdd}
ren en_s en 1k
xbias vdd 0 en bg_ok ib_ota1 ib_cm1 ib_ota2 ib_cm2 ib_buf ib_pre bias_ok bias
xbandgap vdd 0 en itrim bg_ok bandgap
xref vdd 0 vcm ref vref
rpre ib_pre vdd 1k

* sensor: detector response behind the 5/1.2 um channel, its source vsig from
* det_s to inn in the stimulus
vinn inn_s 0 0
rinn inn_s inn 20
xdet inp vg det_s 0 sky130_fd_pr__nfet_01v8 w=5 l=1.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
vgate vg_s 0 0.9
rgate vg_s vg 10k

* logic signals through 1 kOhm with 150 ps edges: resets released before the
* chopping starts at tstart, count 0's rising clk edge. chop, sa, sb, bank and
* track follow the logic's counts in the stimulus.
.include $MODEL_STIMULUS
vrst1 rst1_s 0 pwl(0 {vdd} 2u {vdd} 2.00015u 0)
vrst2 rst2_s 0 pwl(0 {vdd} 4u {vdd} 4.00015u 0)
vhi hi_s 0 {vdd}
vlo lo_s 0 0
rchop chop_s chop 1k
rsa sa_s sa 1k
rsb sb_s sb 1k
rbank bank_s bank 1k
rrst1 rst1_s rst1 1k
rrst2 rst2_s rst2 1k
rdet hi_s det_on 1k
rshort lo_s short_in 1k
rg20 hi_s g20 1k
rtrack track_s track 1k
r6 hi_s t6 1k
r5 lo_s t5 1k
r4 lo_s t4 1k
r3 lo_s t3 1k
r2 lo_s t2 1k
r1 lo_s t1 1k
r0 lo_s t0 1k
rhalf hi_s half 1k

* signal path
xstage1 vdd 0 inp inn det_on short_in c1 c1b c2 c2b rst1 vcm ib_ota1 ib_cm1 o1p o1n stage1
xstage2 vdd 0 o1p o1n rst2 g20 vcm ib_ota2 ib_cm2 o2p o2n stage2
xphase vdd 0 chop sa sb bank track c1 c1b c2 c2b sa0 sa0b sb0 sb0b h0 h0b sa1 sa1b sb1 sb1b h1 h1b tk tkb phasegen
xdemod vdd 0 o2p o2n xn out sa0 sa0b sb0 sb0b h0 h0b sa1 sa1b sb1 sb1b h1 h1b tk tkb sh_demod
xbuf vdd 0 ref xn out ib_buf tl tr buf_miller
xtrim vdd 0 t6 t5 t4 t3 t2 t1 t0 half itrim tl tr trim_dac
cload out 0 10p

* wire loads between blocks, as in the channel
cw_o1p o1p 0 15f
cw_o1n o1n 0 15f
cw_o2p o2p 0 15f
cw_o2n o2n 0 15f
cw_out out 0 30f
cw_ref ref 0 40f
cw_vcm vcm 0 40f
cw_tl tl 0 5f
cw_tr tr 0 5f
cw_itrim itrim 0 20f


.control
set num_threads=1
save v(out) v(ref)
tran 50n $&tstop 0 250n
let dout = v(out) - v(ref)
.include $MODEL_READS
echo "figure done 1"
.endc
.end
