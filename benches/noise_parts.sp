stage 1 noise contributors at 20 kHz, schematic only
* Names devices inside stage 1, so it runs on the schematic alone (--schematic);
* an extracted stage renumbers them.
.include $ROOT/cells/stage1.spice
.include $ROOT/cells/stage2.spice

vdd vdd 0 {vdd}

.include $ROOT/benches/noise_path.inc

.control
set num_threads=1

* noise gain (Cin1 + Cf1 + Cgs) / Cin1 from the operating point
op
let cunit = @c.xs1.xcfp.c1[capacitance]
let cin1 = 104 * cunit
let cgs_pair_ff = @m.xs1.xota.xpinp.msky130_fd_pr__pfet_01v8_lvt[cgg] * 1e15
let noise_gain = (cin1 + cunit + cgs_pair_ff * 1e-15) / cin1
echo "cgs_pair_ff = $&cgs_pair_ff"
echo "noise_gain = $&noise_gain"

noise v(o1p,o1n) vsig lin 1 20k 20k 1
setplot noise1
let vn_nv = inoise_spectrum*1e9
echo "vn_nv = $&vn_nv"
let gain = onoise_spectrum/inoise_spectrum

* Every group is referred to the input: total, flicker (the 1/f terms) and white
* (the rest: channel, gate and resistance noise), each a density in nV/rtHz.
let all_flicker = 0
let all_white = 0

* input pair
let total = 0
let flicker = 0
let total = total + onoise.m.xs1.xota.xpinp.msky130_fd_pr__pfet_01v8_lvt^2
let flicker = flicker + onoise.m.xs1.xota.xpinp.msky130_fd_pr__pfet_01v8_lvt.1overf^2
let total = total + onoise.m.xs1.xota.xpinn.msky130_fd_pr__pfet_01v8_lvt^2
let flicker = flicker + onoise.m.xs1.xota.xpinn.msky130_fd_pr__pfet_01v8_lvt.1overf^2
let vn_pair_nv = sqrt(total)/gain*1e9
let vn_pair_flicker_nv = sqrt(flicker)/gain*1e9
let vn_pair_white_nv = sqrt(total - flicker)/gain*1e9
let all_flicker = all_flicker + flicker
let all_white = all_white + total - flicker

* folding sinks
let total = 0
let flicker = 0
let total = total + onoise.m.xs1.xota.xnsinkn.msky130_fd_pr__nfet_01v8^2
let flicker = flicker + onoise.m.xs1.xota.xnsinkn.msky130_fd_pr__nfet_01v8.1overf^2
let total = total + onoise.m.xs1.xota.xnsinkp.msky130_fd_pr__nfet_01v8^2
let flicker = flicker + onoise.m.xs1.xota.xnsinkp.msky130_fd_pr__nfet_01v8.1overf^2
let vn_sinks_nv = sqrt(total)/gain*1e9
let vn_sinks_flicker_nv = sqrt(flicker)/gain*1e9
let vn_sinks_white_nv = sqrt(total - flicker)/gain*1e9
let all_flicker = all_flicker + flicker
let all_white = all_white + total - flicker

* the OTA's CMFB sinks
let total = 0
let flicker = 0
let total = total + onoise.m.xs1.xota.xncmcn.msky130_fd_pr__nfet_01v8^2
let flicker = flicker + onoise.m.xs1.xota.xncmcn.msky130_fd_pr__nfet_01v8.1overf^2
let total = total + onoise.m.xs1.xota.xncmcp.msky130_fd_pr__nfet_01v8^2
let flicker = flicker + onoise.m.xs1.xota.xncmcp.msky130_fd_pr__nfet_01v8.1overf^2
let vn_cm_sinks_nv = sqrt(total)/gain*1e9
let vn_cm_sinks_flicker_nv = sqrt(flicker)/gain*1e9
let vn_cm_sinks_white_nv = sqrt(total - flicker)/gain*1e9
let all_flicker = all_flicker + flicker
let all_white = all_white + total - flicker

* the CMFB's own devices; they drive both folding nodes alike, so little reaches the output
let total = 0
let flicker = 0
let total = total + onoise.m.xs1.xcmfb.xncmc.msky130_fd_pr__nfet_01v8^2
let flicker = flicker + onoise.m.xs1.xcmfb.xncmc.msky130_fd_pr__nfet_01v8.1overf^2
let total = total + onoise.m.xs1.xcmfb.xndump.msky130_fd_pr__nfet_01v8^2
let flicker = flicker + onoise.m.xs1.xcmfb.xndump.msky130_fd_pr__nfet_01v8.1overf^2
let total = total + onoise.m.xs1.xcmfb.xpbias.msky130_fd_pr__pfet_01v8_lvt^2
let flicker = flicker + onoise.m.xs1.xcmfb.xpbias.msky130_fd_pr__pfet_01v8_lvt.1overf^2
let total = total + onoise.m.xs1.xcmfb.xptail1.msky130_fd_pr__pfet_01v8_lvt^2
let flicker = flicker + onoise.m.xs1.xcmfb.xptail1.msky130_fd_pr__pfet_01v8_lvt.1overf^2
let total = total + onoise.m.xs1.xcmfb.xptail2.msky130_fd_pr__pfet_01v8_lvt^2
let flicker = flicker + onoise.m.xs1.xcmfb.xptail2.msky130_fd_pr__pfet_01v8_lvt.1overf^2
let total = total + onoise.m.xs1.xcmfb.xptail3.msky130_fd_pr__pfet_01v8_lvt^2
let flicker = flicker + onoise.m.xs1.xcmfb.xptail3.msky130_fd_pr__pfet_01v8_lvt.1overf^2
let total = total + onoise.m.xs1.xcmfb.xptail4.msky130_fd_pr__pfet_01v8_lvt^2
let flicker = flicker + onoise.m.xs1.xcmfb.xptail4.msky130_fd_pr__pfet_01v8_lvt.1overf^2
let total = total + onoise.m.xs1.xcmfb.xpsp.msky130_fd_pr__pfet_01v8_lvt^2
let flicker = flicker + onoise.m.xs1.xcmfb.xpsp.msky130_fd_pr__pfet_01v8_lvt.1overf^2
let total = total + onoise.m.xs1.xcmfb.xpcp.msky130_fd_pr__pfet_01v8_lvt^2
let flicker = flicker + onoise.m.xs1.xcmfb.xpcp.msky130_fd_pr__pfet_01v8_lvt.1overf^2
let total = total + onoise.m.xs1.xcmfb.xpsn.msky130_fd_pr__pfet_01v8_lvt^2
let flicker = flicker + onoise.m.xs1.xcmfb.xpsn.msky130_fd_pr__pfet_01v8_lvt.1overf^2
let total = total + onoise.m.xs1.xcmfb.xpcn.msky130_fd_pr__pfet_01v8_lvt^2
let flicker = flicker + onoise.m.xs1.xcmfb.xpcn.msky130_fd_pr__pfet_01v8_lvt.1overf^2
let total = total + onoise_r.xs1.xcmfb.xrdeg1.rbody^2 + onoise_r.xs1.xcmfb.xrdeg1.rbody_1overf^2
let flicker = flicker + onoise_r.xs1.xcmfb.xrdeg1.rbody_1overf^2
let total = total + onoise_r.xs1.xcmfb.xrdeg2.rbody^2 + onoise_r.xs1.xcmfb.xrdeg2.rbody_1overf^2
let flicker = flicker + onoise_r.xs1.xcmfb.xrdeg2.rbody_1overf^2
let vn_cmfb_nv = sqrt(total)/gain*1e9
let vn_cmfb_flicker_nv = sqrt(flicker)/gain*1e9
let vn_cmfb_white_nv = sqrt(total - flicker)/gain*1e9
let all_flicker = all_flicker + flicker
let all_white = all_white + total - flicker

* top sources
let total = 0
let flicker = 0
let total = total + onoise.m.xs1.xota.xptopn.msky130_fd_pr__pfet_01v8_lvt^2
let flicker = flicker + onoise.m.xs1.xota.xptopn.msky130_fd_pr__pfet_01v8_lvt.1overf^2
let total = total + onoise.m.xs1.xota.xptopp.msky130_fd_pr__pfet_01v8_lvt^2
let flicker = flicker + onoise.m.xs1.xota.xptopp.msky130_fd_pr__pfet_01v8_lvt.1overf^2
let vn_top_sources_nv = sqrt(total)/gain*1e9
let vn_top_sources_flicker_nv = sqrt(flicker)/gain*1e9
let vn_top_sources_white_nv = sqrt(total - flicker)/gain*1e9
let all_flicker = all_flicker + flicker
let all_white = all_white + total - flicker

* cascodes
let total = 0
let flicker = 0
let total = total + onoise.m.xs1.xota.xncasn.msky130_fd_pr__nfet_01v8^2
let flicker = flicker + onoise.m.xs1.xota.xncasn.msky130_fd_pr__nfet_01v8.1overf^2
let total = total + onoise.m.xs1.xota.xncasp.msky130_fd_pr__nfet_01v8^2
let flicker = flicker + onoise.m.xs1.xota.xncasp.msky130_fd_pr__nfet_01v8.1overf^2
let total = total + onoise.m.xs1.xota.xpcasn.msky130_fd_pr__pfet_01v8_lvt^2
let flicker = flicker + onoise.m.xs1.xota.xpcasn.msky130_fd_pr__pfet_01v8_lvt.1overf^2
let total = total + onoise.m.xs1.xota.xpcasp.msky130_fd_pr__pfet_01v8_lvt^2
let flicker = flicker + onoise.m.xs1.xota.xpcasp.msky130_fd_pr__pfet_01v8_lvt.1overf^2
let vn_cascodes_nv = sqrt(total)/gain*1e9
let vn_cascodes_flicker_nv = sqrt(flicker)/gain*1e9
let vn_cascodes_white_nv = sqrt(total - flicker)/gain*1e9
let all_flicker = all_flicker + flicker
let all_white = all_white + total - flicker

* tail and the OTA's bias legs
let total = 0
let flicker = 0
let total = total + onoise.m.xs1.xota.xnbn.msky130_fd_pr__nfet_01v8^2
let flicker = flicker + onoise.m.xs1.xota.xnbn.msky130_fd_pr__nfet_01v8.1overf^2
let total = total + onoise.m.xs1.xota.xnbnc.msky130_fd_pr__nfet_01v8^2
let flicker = flicker + onoise.m.xs1.xota.xnbnc.msky130_fd_pr__nfet_01v8.1overf^2
let total = total + onoise.m.xs1.xota.xnbpc.msky130_fd_pr__nfet_01v8^2
let flicker = flicker + onoise.m.xs1.xota.xnbpc.msky130_fd_pr__nfet_01v8.1overf^2
let total = total + onoise.m.xs1.xota.xptail.msky130_fd_pr__pfet_01v8_lvt^2
let flicker = flicker + onoise.m.xs1.xota.xptail.msky130_fd_pr__pfet_01v8_lvt.1overf^2
let total = total + onoise.m.xs1.xota.xpbias.msky130_fd_pr__pfet_01v8_lvt^2
let flicker = flicker + onoise.m.xs1.xota.xpbias.msky130_fd_pr__pfet_01v8_lvt.1overf^2
let total = total + onoise.m.xs1.xota.xpbn.msky130_fd_pr__pfet_01v8_lvt^2
let flicker = flicker + onoise.m.xs1.xota.xpbn.msky130_fd_pr__pfet_01v8_lvt.1overf^2
let total = total + onoise.m.xs1.xota.xpbnc.msky130_fd_pr__pfet_01v8_lvt^2
let flicker = flicker + onoise.m.xs1.xota.xpbnc.msky130_fd_pr__pfet_01v8_lvt.1overf^2
let total = total + onoise.m.xs1.xota.xpbpc.msky130_fd_pr__pfet_01v8_lvt^2
let flicker = flicker + onoise.m.xs1.xota.xpbpc.msky130_fd_pr__pfet_01v8_lvt.1overf^2
let vn_bias_nv = sqrt(total)/gain*1e9
let vn_bias_flicker_nv = sqrt(flicker)/gain*1e9
let vn_bias_white_nv = sqrt(total - flicker)/gain*1e9
let all_flicker = all_flicker + flicker
let all_white = all_white + total - flicker

* chopper switches
let total = 0
let flicker = 0
let total = total + onoise.m.xs1.xchop.xn1p.msky130_fd_pr__nfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xn1p.msky130_fd_pr__nfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xn1n.msky130_fd_pr__nfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xn1n.msky130_fd_pr__nfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xn2p.msky130_fd_pr__nfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xn2p.msky130_fd_pr__nfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xn2n.msky130_fd_pr__nfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xn2n.msky130_fd_pr__nfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xnserp.msky130_fd_pr__nfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xnserp.msky130_fd_pr__nfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xnsern.msky130_fd_pr__nfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xnsern.msky130_fd_pr__nfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xnshort.msky130_fd_pr__nfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xnshort.msky130_fd_pr__nfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xntie.msky130_fd_pr__nfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xntie.msky130_fd_pr__nfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xnsh1.msky130_fd_pr__nfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xnsh1.msky130_fd_pr__nfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xnsh2.msky130_fd_pr__nfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xnsh2.msky130_fd_pr__nfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xndet1.msky130_fd_pr__nfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xndet1.msky130_fd_pr__nfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xndet2.msky130_fd_pr__nfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xndet2.msky130_fd_pr__nfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xnc1a.msky130_fd_pr__nfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xnc1a.msky130_fd_pr__nfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xnc1b.msky130_fd_pr__nfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xnc1b.msky130_fd_pr__nfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xnc1c.msky130_fd_pr__nfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xnc1c.msky130_fd_pr__nfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xnc1d.msky130_fd_pr__nfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xnc1d.msky130_fd_pr__nfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xnc2a.msky130_fd_pr__nfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xnc2a.msky130_fd_pr__nfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xnc2b.msky130_fd_pr__nfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xnc2b.msky130_fd_pr__nfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xnc2c.msky130_fd_pr__nfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xnc2c.msky130_fd_pr__nfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xnc2d.msky130_fd_pr__nfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xnc2d.msky130_fd_pr__nfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xp1p.msky130_fd_pr__pfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xp1p.msky130_fd_pr__pfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xp1n.msky130_fd_pr__pfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xp1n.msky130_fd_pr__pfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xp2p.msky130_fd_pr__pfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xp2p.msky130_fd_pr__pfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xp2n.msky130_fd_pr__pfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xp2n.msky130_fd_pr__pfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xptie.msky130_fd_pr__pfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xptie.msky130_fd_pr__pfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xpsh1.msky130_fd_pr__pfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xpsh1.msky130_fd_pr__pfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xpsh2.msky130_fd_pr__pfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xpsh2.msky130_fd_pr__pfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xpdet1.msky130_fd_pr__pfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xpdet1.msky130_fd_pr__pfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xpdet2.msky130_fd_pr__pfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xpdet2.msky130_fd_pr__pfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xpc1a.msky130_fd_pr__pfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xpc1a.msky130_fd_pr__pfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xpc1b.msky130_fd_pr__pfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xpc1b.msky130_fd_pr__pfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xpc1c.msky130_fd_pr__pfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xpc1c.msky130_fd_pr__pfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xpc1d.msky130_fd_pr__pfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xpc1d.msky130_fd_pr__pfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xpc2a.msky130_fd_pr__pfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xpc2a.msky130_fd_pr__pfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xpc2b.msky130_fd_pr__pfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xpc2b.msky130_fd_pr__pfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xpc2c.msky130_fd_pr__pfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xpc2c.msky130_fd_pr__pfet_01v8.1overf^2
let total = total + onoise.m.xs1.xchop.xpc2d.msky130_fd_pr__pfet_01v8^2
let flicker = flicker + onoise.m.xs1.xchop.xpc2d.msky130_fd_pr__pfet_01v8.1overf^2
let vn_chopper_nv = sqrt(total)/gain*1e9
let vn_chopper_flicker_nv = sqrt(flicker)/gain*1e9
let vn_chopper_white_nv = sqrt(total - flicker)/gain*1e9
let all_flicker = all_flicker + flicker
let all_white = all_white + total - flicker

* pseudo-resistors, reset switches and their driver
let total = 0
let flicker = 0
let total = total + onoise.m.xs1.xprap.msky130_fd_pr__pfet_01v8^2
let flicker = flicker + onoise.m.xs1.xprap.msky130_fd_pr__pfet_01v8.1overf^2
let total = total + onoise.m.xs1.xprbp.msky130_fd_pr__pfet_01v8^2
let flicker = flicker + onoise.m.xs1.xprbp.msky130_fd_pr__pfet_01v8.1overf^2
let total = total + onoise.m.xs1.xpran.msky130_fd_pr__pfet_01v8^2
let flicker = flicker + onoise.m.xs1.xpran.msky130_fd_pr__pfet_01v8.1overf^2
let total = total + onoise.m.xs1.xprbn.msky130_fd_pr__pfet_01v8^2
let flicker = flicker + onoise.m.xs1.xprbn.msky130_fd_pr__pfet_01v8.1overf^2
let total = total + onoise.m.xs1.xprst.msky130_fd_pr__pfet_01v8^2
let flicker = flicker + onoise.m.xs1.xprst.msky130_fd_pr__pfet_01v8.1overf^2
let total = total + onoise.m.xs1.xprsp.msky130_fd_pr__pfet_01v8_lvt^2
let flicker = flicker + onoise.m.xs1.xprsp.msky130_fd_pr__pfet_01v8_lvt.1overf^2
let total = total + onoise.m.xs1.xprsn.msky130_fd_pr__pfet_01v8_lvt^2
let flicker = flicker + onoise.m.xs1.xprsn.msky130_fd_pr__pfet_01v8_lvt.1overf^2
let total = total + onoise.m.xs1.xprmp.msky130_fd_pr__pfet_01v8_lvt^2
let flicker = flicker + onoise.m.xs1.xprmp.msky130_fd_pr__pfet_01v8_lvt.1overf^2
let total = total + onoise.m.xs1.xprmn.msky130_fd_pr__pfet_01v8_lvt^2
let flicker = flicker + onoise.m.xs1.xprmn.msky130_fd_pr__pfet_01v8_lvt.1overf^2
let total = total + onoise.m.xs1.xnrst.msky130_fd_pr__nfet_01v8^2
let flicker = flicker + onoise.m.xs1.xnrst.msky130_fd_pr__nfet_01v8.1overf^2
let vn_pseudo_nv = sqrt(total)/gain*1e9
let vn_pseudo_flicker_nv = sqrt(flicker)/gain*1e9
let vn_pseudo_white_nv = sqrt(total - flicker)/gain*1e9
let all_flicker = all_flicker + flicker
let all_white = all_white + total - flicker

* what the groups leave: stage 2, the bias and the references
let vn_rest_nv = sqrt(abs(onoise_spectrum^2 - all_white - all_flicker))/gain*1e9
let vn_flicker_nv = sqrt(all_flicker)/gain*1e9
let vn_white_nv = sqrt(all_white)/gain*1e9

echo "vn_pair_nv = $&vn_pair_nv"
echo "vn_pair_white_nv = $&vn_pair_white_nv"
echo "vn_pair_flicker_nv = $&vn_pair_flicker_nv"
echo "vn_sinks_nv = $&vn_sinks_nv"
echo "vn_sinks_white_nv = $&vn_sinks_white_nv"
echo "vn_sinks_flicker_nv = $&vn_sinks_flicker_nv"
echo "vn_cm_sinks_nv = $&vn_cm_sinks_nv"
echo "vn_cm_sinks_white_nv = $&vn_cm_sinks_white_nv"
echo "vn_cm_sinks_flicker_nv = $&vn_cm_sinks_flicker_nv"
echo "vn_cmfb_nv = $&vn_cmfb_nv"
echo "vn_cmfb_white_nv = $&vn_cmfb_white_nv"
echo "vn_cmfb_flicker_nv = $&vn_cmfb_flicker_nv"
echo "vn_top_sources_nv = $&vn_top_sources_nv"
echo "vn_top_sources_white_nv = $&vn_top_sources_white_nv"
echo "vn_top_sources_flicker_nv = $&vn_top_sources_flicker_nv"
echo "vn_cascodes_nv = $&vn_cascodes_nv"
echo "vn_cascodes_white_nv = $&vn_cascodes_white_nv"
echo "vn_cascodes_flicker_nv = $&vn_cascodes_flicker_nv"
echo "vn_bias_nv = $&vn_bias_nv"
echo "vn_bias_white_nv = $&vn_bias_white_nv"
echo "vn_bias_flicker_nv = $&vn_bias_flicker_nv"
echo "vn_chopper_nv = $&vn_chopper_nv"
echo "vn_chopper_white_nv = $&vn_chopper_white_nv"
echo "vn_chopper_flicker_nv = $&vn_chopper_flicker_nv"
echo "vn_pseudo_nv = $&vn_pseudo_nv"
echo "vn_pseudo_white_nv = $&vn_pseudo_white_nv"
echo "vn_pseudo_flicker_nv = $&vn_pseudo_flicker_nv"
echo "vn_rest_nv = $&vn_rest_nv"
echo "vn_white_nv = $&vn_white_nv"
echo "vn_flicker_nv = $&vn_flicker_nv"
.endc
.end
