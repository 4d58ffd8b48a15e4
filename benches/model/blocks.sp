model blocks: both stages' OTAs, buffer, DAC, hold bank, MIM units and preamplifier at the corner
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $MODEL_CELLS

* MIM test squares, in um
.param side1 = 6.92
.param side2 = 22.21

vdd vdd 0 {vdd}

* bias and references
ven en_s 0 {vdd}
ren en_s en 1k
xbias vdd 0 en bg_ok ib_ota1 ib_cm1 ib_ota2 ib_cm2 ib_buf ib_pre bias_ok bias
xbias2 vdd 0 en bg_ok ib_spare1 ib_spare2 ib_tbuf ib_spare3 ib_spare4 ib_spare5 bias_ok2 bias
xbandgap vdd 0 en itrim bg_ok bandgap
xbandgap2 vdd 0 en itrim2 bg_ok2 bandgap
xref vdd 0 vcm vmid vref
rspare1 ib_spare1 vdd 1k
rspare2 ib_spare2 vdd 1k
rspare3 ib_spare3 vdd 1k
rspare4 ib_spare4 vdd 1k
rspare5 ib_spare5 vdd 1k

* each stage's OTA with its CMFB, sized and loaded as the stage is (xota1, xota2)
.include $MODEL_OTAS

* each output back to the input it inverts through 1 GOhm for the DC point, so
* both run open loop above a millihertz
rfbp1 oout1_n oin1_p 1g
rfbn1 oout1_p oin1_n 1g
cacp1 oin1_p oac1_p 1
cacn1 oin1_n oac1_n 1
voac1_p oac1_p 0 dc 0 ac 0
voac1_n oac1_n 0 dc 0 ac 0 180
cl1_p oout1_p 0 {cl_ota1}
cl1_n oout1_n 0 {cl_ota1}
rfbp2 oout2_n oin2_p 1g
rfbn2 oout2_p oin2_n 1g
cacp2 oin2_p oac2_p 1
cacn2 oin2_n oac2_n 1
voac2_p oac2_p 0 dc 0 ac 0
voac2_n oac2_n 0 dc 0 ac 0 180
cl2_p oout2_p 0 {cl_ota2}
cl2_n oout2_n 0 {cl_ota2}

* the first stage's chopper held in phase c1, inputs at 0.15 V as in the noise
* bench, each output on stage 1's input capacitance
xchp vdd 0 chp_ip chp_in hi lo hi lo lo hi chp_p chp_n chopper_in
vchp chp_ip chp_in dc 0 ac 0
vchp_n chp_in 0 0.15
cchp_p chp_p 0 11p
cchp_n chp_n 0 11p

* buffer, open loop the same way, with the DAC at 1000000 and the half cell on
xbuf vdd 0 vmid bin bout ib_buf btl btr buf_miller
xdac vdd 0 hi lo lo lo lo lo lo hi biref dtl dtr trim_dac
vitl dtl btl dc 0
vitr dtr btr dc 0
rbiref itrim biref 1
ibiref 0 biref dc 0 ac 0
rbfb bout bin 1g
cbac bin bac 1
vbac bac 0 dc 0 ac 0
cbl bout 0 10.03p

* buffer in unity gain, a test current into tl
xtbuf vdd 0 vmid tout tout ib_tbuf ttl ttr buf_miller
xtdac vdd 0 hi lo lo lo lo lo lo hi itrim2 ttl ttr trim_dac
itl 0 ttl dc 0 ac 0
ctl tout 0 10.03p

vhi hi 0 {vdd}
vlo lo 0 0

* one hold bank holding, the other open, sampling switches open
xhold vdd 0 vcm vcm hxn hout sa0 sa0b sb0 sb0b h0 h0b sa1 sa1b sb1 sb1b h1 h1b lo hi sh_demod
vhout hout_s 0 dc {vdd/2} ac 0
vhxn hxn_s 0 dc {vdd/2} ac 0
vhout_i hout_s hout dc 0
vhxn_i hxn_s hxn dc 0
vh0 h0_s 0 {vdd}
vh0b h0b_s 0 0
rh0 h0_s h0 1k
rh0b h0b_s h0b 1k
rsa0 lo sa0 1k
rsb0 lo sb0 1k
rsa1 lo sa1 1k
rsb1 lo sb1 1k
rh1 lo h1 1k
rsa0b hi sa0b 1k
rsb0b hi sb0b 1k
rsa1b hi sa1b 1k
rsb1b hi sb1b 1k
rh1b hi h1b 1k

* window RC: bank 0 samples phase A through its window resistance, track off
xwin vdd 0 win_p win_n vmid vmid hi lo lo hi lo hi lo hi lo hi lo hi lo hi sh_demod
vwin_p win_p cm_copy dc 0 ac 0
vwin_n win_n cm_copy dc 0 ac 0 180

* MIM units of two sizes
vmim1 mim1 0 dc 0 ac 0
vmim2 mim2 0 dc 0 ac 0
xmim1 mim1 0 sky130_fd_pr__cap_mim_m3_1 w={side1} l={side1}
xmim2 mim2 0 sky130_fd_pr__cap_mim_m3_1 w={side2} l={side2}

* preamplifier on the latch's inputs
xpre vdd 0 pin vmid cp cn ib_pre comp_pre
xlatch vdd 0 cp cn lo comp strongarm
rpin pin_s pin 1
vpin pin_s vmid_copy dc 0 ac 0
epin vmid_copy 0 vmid 0 1

* switches on the summing nodes, one copy each at its operating point
ecm_copy cm_copy 0 vcm 0 1
.include $MODEL_PARTS

.control
set num_threads=1
op
setplot const
let vsupply = op1.v(vdd)
let vcm_v = op1.v(vcm)
let vmid_v = op1.v(vmid)
let dac_tl = op1.vitl#branch
let dac_tr = op1.vitr#branch
echo "figure vsupply $&vsupply"
echo "figure vcm_v $&vcm_v"
echo "figure vmid_v $&vmid_v"
echo "figure dac_tl_a $&dac_tl"
echo "figure dac_tr_a $&dac_tr"
.include $MODEL_OP
* OTAs, MIM units and preamplifier
alter @voac1_p[acmag]=0.5
alter @voac1_n[acmag]=0.5
alter @voac2_p[acmag]=0.5
alter @voac2_n[acmag]=0.5
alter @vmim1[acmag]=1
alter @vmim2[acmag]=1
alter @vpin[acmag]=1
alter @vwin_p[acmag]=0.5
alter @vwin_n[acmag]=0.5
.include $MODEL_DRIVE
ac dec 10 1 100meg
alter @voac1_p[acmag]=0
alter @voac1_n[acmag]=0
alter @voac2_p[acmag]=0
alter @voac2_n[acmag]=0
alter @vmim1[acmag]=0
alter @vmim2[acmag]=0
alter @vpin[acmag]=0
alter @vwin_p[acmag]=0
alter @vwin_n[acmag]=0

* buffer, open loop
alter @vbac[acmag]=1
ac dec 10 1 100meg
alter @vbac[acmag]=0

* trim transresistance and the DAC reference diode
alter @itl[acmag]=1
alter @ibiref[acmag]=1
ac dec 10 1 100meg
alter @itl[acmag]=0
alter @ibiref[acmag]=0

* hold bank: driven from out, then from xn
alter @vhout[acmag]=1
ac dec 10 1 100meg
alter @vhout[acmag]=0
alter @vhxn[acmag]=1
ac dec 10 1 100meg

* hold bank open
alter vh0 dc = 0
alter vh0b dc = $&vsupply
ac dec 10 1 100meg
alter @vhxn[acmag]=0

let ota1_out = ac1.v(oout1_p) - ac1.v(oout1_n)
let ota1_in = ac1.v(oin1_p) - ac1.v(oin1_n)
let ota1_iin = ac1.voac1_p#branch
let ota2_out = ac1.v(oout2_p) - ac1.v(oout2_n)
let ota2_in = ac1.v(oin2_p) - ac1.v(oin2_n)
let ota2_iin = ac1.voac2_p#branch
let mim1_i = ac1.vmim1#branch
let mim2_i = ac1.vmim2#branch
let pre_out = ac1.v(cp) - ac1.v(cn)
let win_i = ac1.vwin_p#branch
let buf_out = ac2.v(bout)
let buf_in = ac2.v(bin)
let trim_out = ac3.v(tout)
let dac_ref = ac3.v(biref)
let hold_out_i = ac4.vhout_i#branch
let hold_xn_i = ac4.vhxn_i#branch
let hold_xn_self = ac5.vhxn_i#branch
let hold_xn_open = ac6.vhxn_i#branch
set wr_singlescale
set wr_vecnames
wrdata model_blocks.txt ota1_out ota1_in ota1_iin ota2_out ota2_in ota2_iin mim1_i mim2_i pre_out buf_out buf_in trim_out dac_ref hold_out_i hold_xn_i hold_xn_self hold_xn_open win_i
.include $MODEL_READS


* noise of stage 1's OTA, and of the preamplifier over the latch's band
* Noise plots are numbered on from the ac plots, so they are reached relative
* to the current plot, which is the integrated one after each noise run.
noise v(oout1_p, oout1_n) voac1_p dec 10 10 10meg
setplot previous
wrdata model_noise.txt inoise_spectrum
noise v(cp, cn) vpin dec 10 1k 1g
let pre_noise = onoise_total
echo "figure preamp_output_noise_v $&pre_noise"
noise v(chp_p, chp_n) vchp dec 10 1k 1meg
setplot previous
wrdata model_chopper_noise.txt inoise_spectrum
echo "figure done 1"
.endc
.end
