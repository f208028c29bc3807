* Gain stage loop stability

* Supply and bias
Vsupply VDD 0 {vdd}
VSS VSS 0 0
Vbypass BYPASS 0 0
Vrange RANGE 0 0

* Break the loop at the inverting input of the op-amp (Middlebrook). Copy 1
* takes the voltage injection and copy 2 the current injection, so that one
* AC run gives both.
.subckt loop_copy RANGE BYPASS VDD VSS FBX FBD
Iref VDD IREF DC 1u
Rref VDD IREF 100Meg
Xbias IREF BYPASS VREF VREFB VX VOREF IWEAK IBPRE IBGAIN IBSHAPER IBPEAK IBDIFF VDD VSS bias
Vpre IBPRE VSS 0.3
Vpeak IBPEAK VSS 0.3
Vdiff IBDIFF VSS 0.3
Vweak IWEAK VSS 0.3
Xamp VREFB FBX AMP IBGAIN VDD VSS gain_opamp
Xdivider AMP FBD VX VSS gain_divider
Xshaper AMP SHAPED RANGE IBSHAPER VDD VSS shaper
Cpeak SHAPED VSS 2p
.ends loop_copy

Xcopy1 RANGE BYPASS VDD VSS FBX1 FBD1 loop_copy
Vinj1 FBX1 FBD1 DC 0 AC 1
Xcopy2 RANGE BYPASS VDD VSS FBX2 FBD2 loop_copy
Vinj2 FBX2 FBD2 DC 0 AC 0
Iinj2 VSS FBD2 DC 0 AC 1

.include ../circuits/bias.sp
.include ../circuits/gain.sp
.include ../circuits/shaper.sp

.control
set num_threads=1
op
ac dec 40 1k 1G

* Combine the voltage and current loop gains
let tv = -v(FBD1)/v(FBX1)
let ti = -(1 + i(Vinj2))/i(Vinj2)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let turns = 360*floor((loop_deg[0] + 180)/360)
meas ac f_cross when loop_db=0
meas ac phase_cross find loop_deg at=f_cross
let dc_db = loop_db[0]
let pm = 180 + phase_cross - turns
let f_mhz = f_cross/1e6
echo "loop_dc_db = $&dc_db"
echo "crossover_mhz = $&f_mhz"
echo "pm_deg = $&pm"
.endc
.end
