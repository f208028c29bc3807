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

* Armed operating point, reached from the held reset
* A failed solve falls back to a short transient, which leaves the filtered
* lines unsettled, so a run whose input is not at VREF is failed here.
op
alter @vop_hold[pwl] = [ 0 0 1 0 ]
op
let armed_error = abs(v(in) - v(xdut.vref))
let vref_level = v(xdut.vref)
if armed_error > 5m | vref_level < 0.25
  echo "Error: no armed operating point, VREF $&vref_level V, IN $&armed_error V away"
end

* Check that an extracted device sits on the nets named for it
* The merged extraction names each device after its gate and diffusion nets
* (layout/merge_parallel.py). A figure is printed only where the device's
* drain-source and gate-source voltages are those of its own nets. PSP reports
* both in the conducting direction, whichever way round the device was drawn.
define nmos_fit(vds, vgs, d, g, s) abs(vds - (d - s)) + abs(vgs - (g - s))
define pmos_fit(vds, vgs, d, g, s) abs(vds - (s - d)) + abs(vgs - (s - g))
define low(a, b) (a + b - abs(a - b))/2
define high(a, b) (a + b + abs(a - b))/2
define sign(x) (x gt 0) - (x lt 0)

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
let vweak_v = v(xdut.xpre.xdriver_vweak)
echo "vweak_v = $&vweak_v"
let gn_v = v(xdut.xpre.gn)
echo "gn_v = $&gn_v"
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

* Preamp nodes, as headroom to the rail they sit near
let preamp_tail_v = v(vdd) - v(xdut.xpre.xcore_tail)
echo "preamp_tail_v = $&preamp_tail_v"
let preamp_fold_a_v = v(xdut.xpre.xcore_fa)
echo "preamp_fold_a_v = $&preamp_fold_a_v"
let preamp_fold_b_v = v(xdut.xpre.xcore_fb)
echo "preamp_fold_b_v = $&preamp_fold_b_v"
let preamp_first_v = v(xdut.xpre.xcore_first)
echo "preamp_first_v = $&preamp_first_v"

* Preamp saturation margins, drain-source voltage over the saturation voltage

* preamp tail
let preamp_tail_fit = pmos_fit(@n.xdut.xpre.xp_xcore_vbp_vdd_xcore_tail.nsg13_lv_pmos[vds], @n.xdut.xpre.xp_xcore_vbp_vdd_xcore_tail.nsg13_lv_pmos[vgs], v(xdut.xpre.xcore_tail), v(xdut.xpre.xcore_vbp), v(vdd))
let preamp_tail_margin_v = abs(@n.xdut.xpre.xp_xcore_vbp_vdd_xcore_tail.nsg13_lv_pmos[vds]) - abs(@n.xdut.xpre.xp_xcore_vbp_vdd_xcore_tail.nsg13_lv_pmos[vdss])
if preamp_tail_fit lt 1e-6
  echo "preamp_tail_margin_v = $&preamp_tail_margin_v"
else
  echo "Error: xp_xcore_vbp_vdd_xcore_tail of the extraction is not the preamp tail"
end

* preamp sink A
let preamp_sink_a_fit = nmos_fit(@n.xdut.xpre.xn_xcore_vbn_vss_xcore_fa.nsg13_lv_nmos[vds], @n.xdut.xpre.xn_xcore_vbn_vss_xcore_fa.nsg13_lv_nmos[vgs], v(xdut.xpre.xcore_fa), v(xdut.xpre.xcore_vbn), v(vss))
let preamp_sink_a_margin_v = abs(@n.xdut.xpre.xn_xcore_vbn_vss_xcore_fa.nsg13_lv_nmos[vds]) - abs(@n.xdut.xpre.xn_xcore_vbn_vss_xcore_fa.nsg13_lv_nmos[vdss])
if preamp_sink_a_fit lt 1e-6
  echo "preamp_sink_a_margin_v = $&preamp_sink_a_margin_v"
else
  echo "Error: xn_xcore_vbn_vss_xcore_fa of the extraction is not the preamp sink A"
end

* preamp sink B
let preamp_sink_b_fit = nmos_fit(@n.xdut.xpre.xn_xcore_vbn_vss_xcore_fb.nsg13_lv_nmos[vds], @n.xdut.xpre.xn_xcore_vbn_vss_xcore_fb.nsg13_lv_nmos[vgs], v(xdut.xpre.xcore_fb), v(xdut.xpre.xcore_vbn), v(vss))
let preamp_sink_b_margin_v = abs(@n.xdut.xpre.xn_xcore_vbn_vss_xcore_fb.nsg13_lv_nmos[vds]) - abs(@n.xdut.xpre.xn_xcore_vbn_vss_xcore_fb.nsg13_lv_nmos[vdss])
if preamp_sink_b_fit lt 1e-6
  echo "preamp_sink_b_margin_v = $&preamp_sink_b_margin_v"
else
  echo "Error: xn_xcore_vbn_vss_xcore_fb of the extraction is not the preamp sink B"
end

* preamp NMOS cascode A
let preamp_cascode_a_fit = nmos_fit(@n.xdut.xpre.xn_xcore_vcn_xcore_fa_xcore_first.nsg13_lv_nmos[vds], @n.xdut.xpre.xn_xcore_vcn_xcore_fa_xcore_first.nsg13_lv_nmos[vgs], v(xdut.xpre.xcore_first), v(xdut.xpre.xcore_vcn), v(xdut.xpre.xcore_fa))
let preamp_cascode_a_margin_v = abs(@n.xdut.xpre.xn_xcore_vcn_xcore_fa_xcore_first.nsg13_lv_nmos[vds]) - abs(@n.xdut.xpre.xn_xcore_vcn_xcore_fa_xcore_first.nsg13_lv_nmos[vdss])
if preamp_cascode_a_fit lt 1e-6
  echo "preamp_cascode_a_margin_v = $&preamp_cascode_a_margin_v"
else
  echo "Error: xn_xcore_vcn_xcore_fa_xcore_first of the extraction is not the preamp NMOS cascode A"
end

* preamp NMOS cascode B
let preamp_cascode_b_fit = nmos_fit(@n.xdut.xpre.xn_xcore_vcn_xcore_dbm_xcore_fb.nsg13_lv_nmos[vds], @n.xdut.xpre.xn_xcore_vcn_xcore_dbm_xcore_fb.nsg13_lv_nmos[vgs], v(xdut.xpre.xcore_dbm), v(xdut.xpre.xcore_vcn), v(xdut.xpre.xcore_fb))
let preamp_cascode_b_margin_v = abs(@n.xdut.xpre.xn_xcore_vcn_xcore_dbm_xcore_fb.nsg13_lv_nmos[vds]) - abs(@n.xdut.xpre.xn_xcore_vcn_xcore_dbm_xcore_fb.nsg13_lv_nmos[vdss])
if preamp_cascode_b_fit lt 1e-6
  echo "preamp_cascode_b_margin_v = $&preamp_cascode_b_margin_v"
else
  echo "Error: xn_xcore_vcn_xcore_dbm_xcore_fb of the extraction is not the preamp NMOS cascode B"
end

* preamp second NMOS cascode B
let preamp_cascode_b2_fit = nmos_fit(@n.xdut.xpre.xn_xcore_vcn2_xcore_db_xcore_dbm.nsg13_lv_nmos[vds], @n.xdut.xpre.xn_xcore_vcn2_xcore_db_xcore_dbm.nsg13_lv_nmos[vgs], v(xdut.xpre.xcore_db), v(xdut.xpre.xcore_vcn2), v(xdut.xpre.xcore_dbm))
let preamp_cascode_b2_margin_v = abs(@n.xdut.xpre.xn_xcore_vcn2_xcore_db_xcore_dbm.nsg13_lv_nmos[vds]) - abs(@n.xdut.xpre.xn_xcore_vcn2_xcore_db_xcore_dbm.nsg13_lv_nmos[vdss])
if preamp_cascode_b2_fit lt 1e-6
  echo "preamp_cascode_b2_margin_v = $&preamp_cascode_b2_margin_v"
else
  echo "Error: xn_xcore_vcn2_xcore_db_xcore_dbm of the extraction is not the preamp second NMOS cascode B"
end

* preamp PMOS mirror A
let preamp_load_a_fit = pmos_fit(@n.xdut.xpre.xp_xcore_db_vdd_xcore_pa.nsg13_lv_pmos[vds], @n.xdut.xpre.xp_xcore_db_vdd_xcore_pa.nsg13_lv_pmos[vgs], v(xdut.xpre.xcore_pa), v(xdut.xpre.xcore_db), v(vdd))
let preamp_load_a_margin_v = abs(@n.xdut.xpre.xp_xcore_db_vdd_xcore_pa.nsg13_lv_pmos[vds]) - abs(@n.xdut.xpre.xp_xcore_db_vdd_xcore_pa.nsg13_lv_pmos[vdss])
if preamp_load_a_fit lt 1e-6
  echo "preamp_load_a_margin_v = $&preamp_load_a_margin_v"
else
  echo "Error: xp_xcore_db_vdd_xcore_pa of the extraction is not the preamp PMOS mirror A"
end

* preamp PMOS mirror B
let preamp_load_b_fit = pmos_fit(@n.xdut.xpre.xp_xcore_db_vdd_xcore_pb.nsg13_lv_pmos[vds], @n.xdut.xpre.xp_xcore_db_vdd_xcore_pb.nsg13_lv_pmos[vgs], v(xdut.xpre.xcore_pb), v(xdut.xpre.xcore_db), v(vdd))
let preamp_load_b_margin_v = abs(@n.xdut.xpre.xp_xcore_db_vdd_xcore_pb.nsg13_lv_pmos[vds]) - abs(@n.xdut.xpre.xp_xcore_db_vdd_xcore_pb.nsg13_lv_pmos[vdss])
if preamp_load_b_fit lt 1e-6
  echo "preamp_load_b_margin_v = $&preamp_load_b_margin_v"
else
  echo "Error: xp_xcore_db_vdd_xcore_pb of the extraction is not the preamp PMOS mirror B"
end

* preamp PMOS cascode A
let preamp_load_cascode_a_fit = pmos_fit(@n.xdut.xpre.xp_xcore_vcp_xcore_first_xcore_pa.nsg13_lv_pmos[vds], @n.xdut.xpre.xp_xcore_vcp_xcore_first_xcore_pa.nsg13_lv_pmos[vgs], v(xdut.xpre.xcore_first), v(xdut.xpre.xcore_vcp), v(xdut.xpre.xcore_pa))
let preamp_load_cascode_a_margin_v = abs(@n.xdut.xpre.xp_xcore_vcp_xcore_first_xcore_pa.nsg13_lv_pmos[vds]) - abs(@n.xdut.xpre.xp_xcore_vcp_xcore_first_xcore_pa.nsg13_lv_pmos[vdss])
if preamp_load_cascode_a_fit lt 1e-6
  echo "preamp_load_cascode_a_margin_v = $&preamp_load_cascode_a_margin_v"
else
  echo "Error: xp_xcore_vcp_xcore_first_xcore_pa of the extraction is not the preamp PMOS cascode A"
end

* preamp PMOS cascode B
let preamp_load_cascode_b_fit = pmos_fit(@n.xdut.xpre.xp_xcore_vcp_xcore_db_xcore_pb.nsg13_lv_pmos[vds], @n.xdut.xpre.xp_xcore_vcp_xcore_db_xcore_pb.nsg13_lv_pmos[vgs], v(xdut.xpre.xcore_db), v(xdut.xpre.xcore_vcp), v(xdut.xpre.xcore_pb))
let preamp_load_cascode_b_margin_v = abs(@n.xdut.xpre.xp_xcore_vcp_xcore_db_xcore_pb.nsg13_lv_pmos[vds]) - abs(@n.xdut.xpre.xp_xcore_vcp_xcore_db_xcore_pb.nsg13_lv_pmos[vdss])
if preamp_load_cascode_b_fit lt 1e-6
  echo "preamp_load_cascode_b_margin_v = $&preamp_load_cascode_b_margin_v"
else
  echo "Error: xp_xcore_vcp_xcore_db_xcore_pb of the extraction is not the preamp PMOS cascode B"
end

* preamp output NMOS
let preamp_drive_fit = nmos_fit(@n.xdut.xpre.xn_xcore_first_out_vss.nsg13_lv_nmos[vds], @n.xdut.xpre.xn_xcore_first_out_vss.nsg13_lv_nmos[vgs], v(xdut.pre), v(xdut.xpre.xcore_first), v(vss))
let preamp_drive_margin_v = abs(@n.xdut.xpre.xn_xcore_first_out_vss.nsg13_lv_nmos[vds]) - abs(@n.xdut.xpre.xn_xcore_first_out_vss.nsg13_lv_nmos[vdss])
if preamp_drive_fit lt 1e-6
  echo "preamp_drive_margin_v = $&preamp_drive_margin_v"
else
  echo "Error: xn_xcore_first_out_vss of the extraction is not the preamp output NMOS"
end

* preamp output PMOS source
let preamp_source_fit = pmos_fit(@n.xdut.xpre.xp_xcore_vbp_out_vdd.nsg13_lv_pmos[vds], @n.xdut.xpre.xp_xcore_vbp_out_vdd.nsg13_lv_pmos[vgs], v(xdut.pre), v(xdut.xpre.xcore_vbp), v(vdd))
let preamp_source_margin_v = abs(@n.xdut.xpre.xp_xcore_vbp_out_vdd.nsg13_lv_pmos[vds]) - abs(@n.xdut.xpre.xp_xcore_vbp_out_vdd.nsg13_lv_pmos[vdss])
if preamp_source_fit lt 1e-6
  echo "preamp_source_margin_v = $&preamp_source_margin_v"
else
  echo "Error: xp_xcore_vbp_out_vdd of the extraction is not the preamp output PMOS source"
end

* VWEAK replica
let preamp_replica_fit = nmos_fit(@n.xdut.xpre.xn_xdriver_vweak_iweak_vrefb.nsg13_lv_nmos[vds], @n.xdut.xpre.xn_xdriver_vweak_iweak_vrefb.nsg13_lv_nmos[vgs], v(xdut.iweak), v(xdut.xpre.xdriver_vweak), v(xdut.vrefb))
let preamp_replica_margin_v = abs(@n.xdut.xpre.xn_xdriver_vweak_iweak_vrefb.nsg13_lv_nmos[vds]) - abs(@n.xdut.xpre.xn_xdriver_vweak_iweak_vrefb.nsg13_lv_nmos[vdss])
if preamp_replica_fit lt 1e-6
  echo "preamp_replica_margin_v = $&preamp_replica_margin_v"
else
  echo "Error: xn_xdriver_vweak_iweak_vrefb of the extraction is not the VWEAK replica"
end

* VWEAK follower
let preamp_vweak_follower_fit = nmos_fit(@n.xdut.xpre.xn_iweak_vdd_xdriver_vweak.nsg13_lv_nmos[vds], @n.xdut.xpre.xn_iweak_vdd_xdriver_vweak.nsg13_lv_nmos[vgs], v(vdd), v(xdut.iweak), v(xdut.xpre.xdriver_vweak))
let preamp_vweak_follower_margin_v = abs(@n.xdut.xpre.xn_iweak_vdd_xdriver_vweak.nsg13_lv_nmos[vds]) - abs(@n.xdut.xpre.xn_iweak_vdd_xdriver_vweak.nsg13_lv_nmos[vdss])
if preamp_vweak_follower_fit lt 1e-6
  echo "preamp_vweak_follower_margin_v = $&preamp_vweak_follower_margin_v"
else
  echo "Error: xn_iweak_vdd_xdriver_vweak of the extraction is not the VWEAK follower"
end

* VWEAK follower sink
let preamp_vweak_sink_fit = nmos_fit(@n.xdut.xpre.xn_ibias_vss_xdriver_vweak.nsg13_lv_nmos[vds], @n.xdut.xpre.xn_ibias_vss_xdriver_vweak.nsg13_lv_nmos[vgs], v(xdut.xpre.xdriver_vweak), v(xdut.ibpre), v(vss))
let preamp_vweak_sink_margin_v = abs(@n.xdut.xpre.xn_ibias_vss_xdriver_vweak.nsg13_lv_nmos[vds]) - abs(@n.xdut.xpre.xn_ibias_vss_xdriver_vweak.nsg13_lv_nmos[vdss])
if preamp_vweak_sink_fit lt 1e-6
  echo "preamp_vweak_sink_margin_v = $&preamp_vweak_sink_margin_v"
else
  echo "Error: xn_ibias_vss_xdriver_vweak of the extraction is not the VWEAK follower sink"
end

* GN follower
let preamp_gn_follower_fit = nmos_fit(@n.xdut.xpre.xn_iweak_vdd_xdriver_vlow.nsg13_lv_nmos[vds], @n.xdut.xpre.xn_iweak_vdd_xdriver_vlow.nsg13_lv_nmos[vgs], v(vdd), v(xdut.iweak), v(xdut.xpre.xdriver_vlow))
let preamp_gn_follower_margin_v = abs(@n.xdut.xpre.xn_iweak_vdd_xdriver_vlow.nsg13_lv_nmos[vds]) - abs(@n.xdut.xpre.xn_iweak_vdd_xdriver_vlow.nsg13_lv_nmos[vdss])
if preamp_gn_follower_fit lt 1e-6
  echo "preamp_gn_follower_margin_v = $&preamp_gn_follower_margin_v"
else
  echo "Error: xn_iweak_vdd_xdriver_vlow of the extraction is not the GN follower"
end

* GN follower sink
let preamp_gn_sink_fit = nmos_fit(@n.xdut.xpre.xn_ibias_vss_xdriver_vlow.nsg13_lv_nmos[vds], @n.xdut.xpre.xn_ibias_vss_xdriver_vlow.nsg13_lv_nmos[vgs], v(xdut.xpre.xdriver_vlow), v(xdut.ibpre), v(vss))
let preamp_gn_sink_margin_v = abs(@n.xdut.xpre.xn_ibias_vss_xdriver_vlow.nsg13_lv_nmos[vds]) - abs(@n.xdut.xpre.xn_ibias_vss_xdriver_vlow.nsg13_lv_nmos[vdss])
if preamp_gn_sink_fit lt 1e-6
  echo "preamp_gn_sink_margin_v = $&preamp_gn_sink_margin_v"
else
  echo "Error: xn_ibias_vss_xdriver_vlow of the extraction is not the GN follower sink"
end

* Bias level sink and the master's mirror, margins as above
let bias_level_sink_margin_v = abs(@n.xdut.xbias.xmb.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmb.nsg13_lv_nmos[vdss])
echo "bias_level_sink_margin_v = $&bias_level_sink_margin_v"
let bias_master_margin_v = abs(@n.xdut.xbias.xmpm.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpm.nsg13_lv_pmos[vdss])
echo "bias_master_margin_v = $&bias_master_margin_v"
let bias_master_cascode_margin_v = abs(@n.xdut.xbias.xmpcm.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpcm.nsg13_lv_pmos[vdss])
echo "bias_master_cascode_margin_v = $&bias_master_cascode_margin_v"
let bias_ptat_sink_margin_v = abs(@n.xdut.xbias.xmnd3.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmnd3.nsg13_lv_nmos[vdss])
echo "bias_ptat_sink_margin_v = $&bias_ptat_sink_margin_v"

* Peak-detector follower and its sink
let peak_follower_margin_v = abs(@n.xdut.xpeak.xmfol.nsg13_lv_nmos[vds]) - abs(@n.xdut.xpeak.xmfol.nsg13_lv_nmos[vdss])
echo "peak_follower_margin_v = $&peak_follower_margin_v"
let peak_sink_margin_v = abs(@n.xdut.xpeak.xmsink.nsg13_lv_nmos[vds]) - abs(@n.xdut.xpeak.xmsink.nsg13_lv_nmos[vdss])
echo "peak_sink_margin_v = $&peak_sink_margin_v"

* Current through the feedback gate, positive from OUT into IN
* Sum the gate devices' channel currents and sign them by the voltage across
* the gate. Across the 1.4 Mohm resistor the current leaves a few microvolts,
* under the solver's tolerance, and the 10 Tohm shunts on the resistor's own
* nodes take part of it on the way.
let gate_nmos_fit = abs(@n.xdut.xpre.xn_gn_in_xgate_x.nsg13_lv_nmos[vds] - abs(v(in) - v(xdut.xpre.xgate_x))) + abs(@n.xdut.xpre.xn_gn_in_xgate_x.nsg13_lv_nmos[vgs] - v(xdut.xpre.gn) + low(v(in), v(xdut.xpre.xgate_x)))
let gate_pmos_fit = abs(@n.xdut.xpre.xp_gp_in_xgate_x.nsg13_lv_pmos[vds] - abs(v(in) - v(xdut.xpre.xgate_x))) + abs(@n.xdut.xpre.xp_gp_in_xgate_x.nsg13_lv_pmos[vgs] + v(xdut.xpre.gp) - high(v(in), v(xdut.xpre.xgate_x)))
let gate_current_pa = 1e12*sign(v(xdut.xpre.xgate_x) - v(in))*(@n.xdut.xpre.xn_gn_in_xgate_x.nsg13_lv_nmos[ids] + @n.xdut.xpre.xp_gp_in_xgate_x.nsg13_lv_pmos[ids])
if gate_nmos_fit lt 1e-6 and gate_pmos_fit lt 1e-6
  echo "gate_current_pa = $&gate_current_pa"
else
  echo "Error: xn_gn_in_xgate_x and xp_gp_in_xgate_x of the extraction are not the feedback gate"
end

* I0, the current of one replica finger
* A replica finger must be the gate NMOS's finger, or its current is no I0.
let replica_finger_fit = abs(@n.xdut.xpre.xn_xdriver_vweak_iweak_vrefb.nsg13_lv_nmos[w]/@n.xdut.xpre.xn_xdriver_vweak_iweak_vrefb.nsg13_lv_nmos[nf] - @n.xdut.xpre.xn_gn_in_xgate_x.nsg13_lv_nmos[w]/@n.xdut.xpre.xn_gn_in_xgate_x.nsg13_lv_nmos[nf]) + abs(@n.xdut.xpre.xn_xdriver_vweak_iweak_vrefb.nsg13_lv_nmos[l] - @n.xdut.xpre.xn_gn_in_xgate_x.nsg13_lv_nmos[l])
let i0_pa = 1e12*@n.xdut.xpre.xn_xdriver_vweak_iweak_vrefb.nsg13_lv_nmos[ids]/@n.xdut.xpre.xn_xdriver_vweak_iweak_vrefb.nsg13_lv_nmos[nf]
if preamp_replica_fit lt 1e-6 and replica_finger_fit lt 1e-9
  echo "i0_pa = $&i0_pa"
else
  echo "Error: xn_xdriver_vweak_iweak_vrefb of the extraction is not the VWEAK replica of the gate NMOS"
end

* Tails of the later blocks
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
