* Bias reference buffer loop stability

* Supply
Vsupply VDD 0 {vdd}
VSS VSS 0 0

* VREFB buffer with its loads, loop broken at the inverting input (Middlebrook)
.subckt vrefb_copy BYPASS VDD VSS FBX FBD
Iib VDD IB DC 1u
Vlevel LEVEL VSS 0.35
Xamp LEVEL FBX FBD IB VDD VSS bias_opamp drive=4
Xfilter FBD VREF BYPASS VDD VSS bias_filter
Cgate VREF VSS 50f
Iweak VDD IWEAK DC 10n
Xreplica IWEAK IWEAK FBD VSS sg13_lv_nmos w=250u l=1u ng=500
Ivx VDD IBVX DC 1u
Vshape VSHAPE VSS 0.64
Xfiltervx FBD VXIN BYPASS VDD VSS bias_filter
Xdivider VSHAPE VXMID VX VSS bias_divider
Xvx VXIN VXMID VX IBVX VDD VSS bias_opamp drive=1
Rgain VX VGAIN 50k
Vgain VGAIN VSS 0.35
.ends vrefb_copy

* VX buffer with the gain stage divider as its load
.subckt vx_copy VDD VSS FBX FBD
Iib VDD IB DC 1u
Vrefb VREFB VSS 0.35
Vshape VSHAPE VSS 0.64
Xdivider VSHAPE FBD VX VSS bias_divider
Xamp VREFB FBX VX IB VDD VSS bias_opamp drive=1
Rgain VX VGAIN 50k
Vgain VGAIN VSS 0.35
.ends vx_copy

* Copy 1 takes the voltage injection and copy 2 the current injection
Xon1 VDD VDD VSS ON_X1 ON_D1 vrefb_copy
Von1 ON_X1 ON_D1 DC 0 AC 1
Xon2 VDD VDD VSS ON_X2 ON_D2 vrefb_copy
Von2 ON_X2 ON_D2 DC 0 AC 0
Ion2 VSS ON_D2 DC 0 AC 1

Xoff1 VSS VDD VSS OFF_X1 OFF_D1 vrefb_copy
Voff1 OFF_X1 OFF_D1 DC 0 AC 1
Xoff2 VSS VDD VSS OFF_X2 OFF_D2 vrefb_copy
Voff2 OFF_X2 OFF_D2 DC 0 AC 0
Ioff2 VSS OFF_D2 DC 0 AC 1

Xvx1 VDD VSS VX_X1 VX_D1 vx_copy
Vvx1 VX_X1 VX_D1 DC 0 AC 1
Xvx2 VDD VSS VX_X2 VX_D2 vx_copy
Vvx2 VX_X2 VX_D2 DC 0 AC 0
Ivx2 VSS VX_D2 DC 0 AC 1

.include ../circuits/bias.sp

.control
set num_threads=1
op
ac dec 40 100 1G

* Combine the voltage and current loop gains of each loop
foreach name on off vx
  let tv = -v({$name}_d1)/v({$name}_x1)
  let ti = -(1 + i(v{$name}2))/i(v{$name}2)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let turns = 360*floor((loop_deg[0] + 180)/360)
  meas ac f_cross when loop_db=0
  meas ac phase_cross find loop_deg at=f_cross
  let dc_db = loop_db[0]
  let pm = 180 + phase_cross - turns
  let f_mhz = f_cross/1e6
  echo "loop = $name"
  echo "loop_dc_db = $&dc_db"
  echo "crossover_mhz = $&f_mhz"
  echo "pm_deg = $&pm"
end
.endc
.end
