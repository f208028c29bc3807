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

.subckt loop_both LOW VDD VSS FBXA FBDA FBXB FBDB
Iref VDD IREF DC 1u
Rref VDD IREF 100Meg
Xbias IREF LOW VREF VREFB VX VOREF IWEAK IBPRE IBGAIN IBSHAPER IBPEAK IBDIFF VDD VSS bias
Vshaped SHAPED VSS 0.65
Xpeak SHAPED HELD BASE LOW LOW LOW IBPEAK VDD VSS peakdet
Xcore HELD BASE OUT OUTREF IBDIFF FBXA FBDA FBXB FBDB VDD VSS diffamp_core
Cout OUT VSS 2p
Coutref OUTREF VSS 2p
Cpre IBPRE VSS 10f
Cgain IBGAIN VSS 10f
Cshaper IBSHAPER VSS 10f
Cweak IWEAK VSS 10f
.ends loop_both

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

* Both loops broken at once
* The two amplifiers share their network, so their loops are coupled. Equal
* injections at both breaks give the common-mode loop (unity feedback) and
* opposite ones the differential loop, each measured on the first amplifier.
Xcommon5 LOW VDD VSS FBX5 FBD5 FBY5 FBE5 loop_both
Vinj5 FBX5 FBD5 DC 0 AC 1
Vinj5b FBY5 FBE5 DC 0 AC 1
Xcommon6 LOW VDD VSS FBX6 FBD6 FBY6 FBE6 loop_both
Vinj6 FBX6 FBD6 DC 0 AC 0
Vinj6b FBY6 FBE6 DC 0 AC 0
Iinj6 VSS FBD6 DC 0 AC 1
Iinj6b VSS FBE6 DC 0 AC 1

Xdiff7 LOW VDD VSS FBX7 FBD7 FBY7 FBE7 loop_both
Vinj7 FBX7 FBD7 DC 0 AC 1
Vinj7b FBY7 FBE7 DC 0 AC -1
Xdiff8 LOW VDD VSS FBX8 FBD8 FBY8 FBE8 loop_both
Vinj8 FBX8 FBD8 DC 0 AC 0
Vinj8b FBY8 FBE8 DC 0 AC 0
Iinj8 VSS FBD8 DC 0 AC 1
Iinj8b VSS FBE8 DC 0 AC -1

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

* Common-mode loop
let tv = -v(FBD5)/v(FBX5)
let ti = -(1 + i(Vinj6))/i(Vinj6)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let turns = 360*floor((loop_deg[0] + 180)/360)
meas ac f_common when loop_db=0
meas ac phase_common find loop_deg at=f_common
let pm = 180 + phase_common - turns
let f_mhz = f_common/1e6
echo "crossover_mhz = $&f_mhz"
echo "pm_deg = $&pm"

* Differential loop
let tv = -v(FBD7)/v(FBX7)
let ti = -(1 + i(Vinj8))/i(Vinj8)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let turns = 360*floor((loop_deg[0] + 180)/360)
meas ac f_differential when loop_db=0
meas ac phase_differential find loop_deg at=f_differential
let pm = 180 + phase_differential - turns
let f_mhz = f_differential/1e6
echo "crossover_mhz = $&f_mhz"
echo "pm_deg = $&pm"
.endc
.end
