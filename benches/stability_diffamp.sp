* Difference amplifier loop stability

* Supply
Vsupply VDD 0 {vdd}
VSS VSS 0 0
Vlow LOW 0 0

* Loop copies
* Each loop is broken at its amplifier's inverting input (Middlebrook). In
* each pair, the first copy takes the voltage injection and the second the
* current injection, so that one AC run gives both. The peak detector feeds
* the inputs from the shaper's rest level.
.subckt loop_main LOW VDD VSS FBX FBD
Iref VDD IREF DC 1u
Rref VDD IREF 100Meg
Xbias IREF LOW VREF VREFB VX VOREF IWEAK IBPRE IBGAIN IBSHAPER IBPEAK IBDIFF VDD VSS bias
Vshaped SHAPED VSS 0.65
Xpeak SHAPED HELD BASE LOW LOW LOW IBPEAK VDD VSS peakdet
Xcore HELD BASE OUT OUTREF IBDIFF FBX FBD REFFB REFFB VDD VSS diffamp_core
Cout OUT VSS 2p
Coutref OUTREF VSS 2p
Cpre IBPRE VSS 10f
Cgain IBGAIN VSS 10f
Cshaper IBSHAPER VSS 10f
Cweak IWEAK VSS 10f
.ends loop_main

.subckt loop_reference LOW VDD VSS FBX FBD
Iref VDD IREF DC 1u
Rref VDD IREF 100Meg
Xbias IREF LOW VREF VREFB VX VOREF IWEAK IBPRE IBGAIN IBSHAPER IBPEAK IBDIFF VDD VSS bias
Vshaped SHAPED VSS 0.65
Xpeak SHAPED HELD BASE LOW LOW LOW IBPEAK VDD VSS peakdet
Xcore HELD BASE OUT OUTREF IBDIFF NEG NEG FBX FBD VDD VSS diffamp_core
Cout OUT VSS 2p
Coutref OUTREF VSS 2p
Cpre IBPRE VSS 10f
Cgain IBGAIN VSS 10f
Cshaper IBSHAPER VSS 10f
Cweak IWEAK VSS 10f
.ends loop_reference

Xmain1 LOW VDD VSS FBX1 FBD1 loop_main
Vinj1 FBX1 FBD1 DC 0 AC 1
Xmain2 LOW VDD VSS FBX2 FBD2 loop_main
Vinj2 FBX2 FBD2 DC 0 AC 0
Iinj2 VSS FBD2 DC 0 AC 1

Xref3 LOW VDD VSS FBX3 FBD3 loop_reference
Vinj3 FBX3 FBD3 DC 0 AC 1
Xref4 LOW VDD VSS FBX4 FBD4 loop_reference
Vinj4 FBX4 FBD4 DC 0 AC 0
Iinj4 VSS FBD4 DC 0 AC 1

.include ../circuits/bias.sp
.include ../circuits/peakdet.sp
.include ../circuits/diffamp.sp

.control
set num_threads=1
op
ac dec 40 1k 1G

* Main loop
let tv = -v(FBD1)/v(FBX1)
let ti = -(1 + i(Vinj2))/i(Vinj2)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let turns = 360*floor((loop_deg[0] + 180)/360)
meas ac f_main when loop_db=0
meas ac phase_main find loop_deg at=f_main
let pm = 180 + phase_main - turns
let f_mhz = f_main/1e6
echo "crossover_mhz = $&f_mhz"
echo "pm_deg = $&pm"

* Reference buffer loop
let tv = -v(FBD3)/v(FBX3)
let ti = -(1 + i(Vinj4))/i(Vinj4)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let turns = 360*floor((loop_deg[0] + 180)/360)
meas ac f_reference when loop_db=0
meas ac phase_reference find loop_deg at=f_reference
let pm = 180 + phase_reference - turns
let f_mhz = f_reference/1e6
echo "crossover_mhz = $&f_mhz"
echo "pm_deg = $&pm"
.endc
.end
