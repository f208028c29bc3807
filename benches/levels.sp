* Reference levels, tails and sinks

.param cdet=1p ileak=0.5p
.param rip_sine=0 rip_square=0 rip_phase=0 rip_square_delay=0
.param supply_start=1 supply_ramp=1u

* Reset released and range
Vrst rst_src 0 {vdd}
Vrange range_src 0 0

.include harness.sp
.include ../circuits/channel.sp

.control
set num_threads=1
op

* Levels
let vref_v = v(xdut.vref)
echo "vref_v = $&vref_v"
let vrefb_v = v(xdut.vrefb)
echo "vrefb_v = $&vrefb_v"
let vx_v = v(xdut.vx)
echo "vx_v = $&vx_v"
let voref_v = v(xdut.voref)
echo "voref_v = $&voref_v"
let vshape_v = v(xdut.xbias.vshape)
echo "vshape_v = $&vshape_v"
let vweak_v = v(xdut.xpre.xdriver.vweak)
echo "vweak_v = $&vweak_v"
let preamp_out_v = v(xdut.pre)
echo "preamp_out_v = $&preamp_out_v"
let preamp_in_v = v(in)
echo "preamp_in_v = $&preamp_in_v"
let gain_out_v = v(xdut.amp)
echo "gain_out_v = $&gain_out_v"
let shaper_mid_v = v(xdut.xshaper.mid)
echo "shaper_mid_v = $&shaper_mid_v"
let shaper_out_v = v(xdut.shaped)
echo "shaper_out_v = $&shaper_out_v"
let follower_v = v(xdut.xpeak.fol)
echo "follower_v = $&follower_v"
let hold_cap_v = v(xdut.xpeak.ch)
echo "hold_cap_v = $&hold_cap_v"
let freeze_cap_v = v(xdut.xpeak.cf)
echo "freeze_cap_v = $&freeze_cap_v"
let held_v = v(xdut.held)
echo "held_v = $&held_v"
let base_v = v(xdut.base)
echo "base_v = $&base_v"
let out_v = v(out)
echo "out_v = $&out_v"
let outref_v = v(outref)
echo "outref_v = $&outref_v"

* Tails and sinks, as headroom to the rail they sit near
let preamp_tail_v = v(VDD) - v(xdut.xpre.xcore.tail)
echo "preamp_tail_v = $&preamp_tail_v"
let preamp_fold_a_v = v(xdut.xpre.xcore.fa)
echo "preamp_fold_a_v = $&preamp_fold_a_v"
let preamp_fold_b_v = v(xdut.xpre.xcore.fb)
echo "preamp_fold_b_v = $&preamp_fold_b_v"
let preamp_first_v = v(xdut.xpre.xcore.first)
echo "preamp_first_v = $&preamp_first_v"
* Preamp saturation margins, drain-source voltage over the saturation voltage
let preamp_tail_margin_v = abs(@n.xdut.xpre.xcore.xmt.nsg13_lv_pmos[vds]) - abs(@n.xdut.xpre.xcore.xmt.nsg13_lv_pmos[vdss])
echo "preamp_tail_margin_v = $&preamp_tail_margin_v"
let preamp_sink_a_margin_v = abs(@n.xdut.xpre.xcore.xmsa.nsg13_lv_nmos[vds]) - abs(@n.xdut.xpre.xcore.xmsa.nsg13_lv_nmos[vdss])
echo "preamp_sink_a_margin_v = $&preamp_sink_a_margin_v"
let preamp_sink_b_margin_v = abs(@n.xdut.xpre.xcore.xmsb.nsg13_lv_nmos[vds]) - abs(@n.xdut.xpre.xcore.xmsb.nsg13_lv_nmos[vdss])
echo "preamp_sink_b_margin_v = $&preamp_sink_b_margin_v"
let preamp_cascode_a_margin_v = abs(@n.xdut.xpre.xcore.xmca.nsg13_lv_nmos[vds]) - abs(@n.xdut.xpre.xcore.xmca.nsg13_lv_nmos[vdss])
echo "preamp_cascode_a_margin_v = $&preamp_cascode_a_margin_v"
let preamp_cascode_b_margin_v = abs(@n.xdut.xpre.xcore.xmcb.nsg13_lv_nmos[vds]) - abs(@n.xdut.xpre.xcore.xmcb.nsg13_lv_nmos[vdss])
echo "preamp_cascode_b_margin_v = $&preamp_cascode_b_margin_v"
let preamp_cascode_b2_margin_v = abs(@n.xdut.xpre.xcore.xmcb2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xpre.xcore.xmcb2.nsg13_lv_nmos[vdss])
echo "preamp_cascode_b2_margin_v = $&preamp_cascode_b2_margin_v"
let preamp_load_a_margin_v = abs(@n.xdut.xpre.xcore.xmla.nsg13_lv_pmos[vds]) - abs(@n.xdut.xpre.xcore.xmla.nsg13_lv_pmos[vdss])
echo "preamp_load_a_margin_v = $&preamp_load_a_margin_v"
let preamp_load_b_margin_v = abs(@n.xdut.xpre.xcore.xmlb.nsg13_lv_pmos[vds]) - abs(@n.xdut.xpre.xcore.xmlb.nsg13_lv_pmos[vdss])
echo "preamp_load_b_margin_v = $&preamp_load_b_margin_v"
let preamp_load_cascode_a_margin_v = abs(@n.xdut.xpre.xcore.xmlca.nsg13_lv_pmos[vds]) - abs(@n.xdut.xpre.xcore.xmlca.nsg13_lv_pmos[vdss])
echo "preamp_load_cascode_a_margin_v = $&preamp_load_cascode_a_margin_v"
let preamp_load_cascode_b_margin_v = abs(@n.xdut.xpre.xcore.xmlcb.nsg13_lv_pmos[vds]) - abs(@n.xdut.xpre.xcore.xmlcb.nsg13_lv_pmos[vdss])
echo "preamp_load_cascode_b_margin_v = $&preamp_load_cascode_b_margin_v"
let preamp_drive_margin_v = abs(@n.xdut.xpre.xcore.xmo.nsg13_lv_nmos[vds]) - abs(@n.xdut.xpre.xcore.xmo.nsg13_lv_nmos[vdss])
echo "preamp_drive_margin_v = $&preamp_drive_margin_v"
let preamp_source_margin_v = abs(@n.xdut.xpre.xcore.xmop.nsg13_lv_pmos[vds]) - abs(@n.xdut.xpre.xcore.xmop.nsg13_lv_pmos[vdss])
echo "preamp_source_margin_v = $&preamp_source_margin_v"

* Bias level sink and the master's mirror, margins as above
let bias_level_sink_margin_v = abs(@n.xdut.xbias.xmb.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmb.nsg13_lv_nmos[vdss])
echo "bias_level_sink_margin_v = $&bias_level_sink_margin_v"
let bias_master_margin_v = abs(@n.xdut.xbias.xmpm.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpm.nsg13_lv_pmos[vdss])
echo "bias_master_margin_v = $&bias_master_margin_v"
let bias_master_cascode_margin_v = abs(@n.xdut.xbias.xmpcm.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpcm.nsg13_lv_pmos[vdss])
echo "bias_master_cascode_margin_v = $&bias_master_cascode_margin_v"
let bias_ptat_sink_margin_v = abs(@n.xdut.xbias.xmnd3.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmnd3.nsg13_lv_nmos[vdss])
echo "bias_ptat_sink_margin_v = $&bias_ptat_sink_margin_v"

* Current through the feedback gate
* Take it as the input device's gate current less the detector leakage, because
* the gate's own channel current is too small to read from the voltage across
* its series resistor.
let gate_current = 1e12*(abs(@n.xdut.xpre.xcore.xm2.nsg13_lv_pmos[ige]) - 0.5e-12)
echo "gate_current_pa = $&gate_current"

let gain_tail_v = v(VDD) - v(xdut.xgain.xamp.tail)
echo "gain_tail_v = $&gain_tail_v"
let shaper_low_tail_v = v(xdut.xshaper.xlow.xota.tail)
echo "shaper_low_tail_v = $&shaper_low_tail_v"
let shaper_high_tail_v = v(xdut.xshaper.xhigh.xota.tail)
echo "shaper_high_tail_v = $&shaper_high_tail_v"
let diffamp_tail_v = v(xdut.xdiff.xcore.xamp.tail)
echo "diffamp_tail_v = $&diffamp_tail_v"
let outref_tail_v = v(xdut.xdiff.xcore.xref.tail)
echo "outref_tail_v = $&outref_tail_v"
.endc
.end
