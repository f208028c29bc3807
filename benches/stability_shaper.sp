* Shaper OTA loop stability

* Supply and controls
Vsupply VDD 0 {vdd}
VSS VSS 0 0
Vbypass BYPASS 0 0
Vrange RANGE 0 0

* Bias, gain stage as the driver, peak detector input as the load
.subckt shaper_front RANGE BYPASS AMP IBSHAPER VDD VSS
Iref VDD IREF DC 1u
Rref VDD IREF 100Meg
Xbias IREF BYPASS VREF VREFB VX VOREF IWEAK IBPRE IBGAIN IBSHAPER IBPEAK IBDIFF VDD VSS bias
Vpre IBPRE VSS 0.3
Vpeak IBPEAK VSS 0.3
Vdiff IBDIFF VSS 0.3
Vweak IWEAK VSS 0.3
Xgain VREFB AMP VX IBGAIN VDD VSS gain
.ends shaper_front

* Break the low-Q loop at its OTA output
.subckt low_copy RANGE BYPASS VDD VSS FBX FBD
Xfront RANGE BYPASS AMP IBSHAPER VDD VSS shaper_front
Xcontrol IBSHAPER RANGE SHORT SHORTB VDD VSS shaper_control
Xlow AMP FBX FBD SHORT SHORTB IBSHAPER VDD VSS shaper_biquad c1side=18.41u c2side=17.97u rzlength=4u
Xhigh FBX OUT OUT SHORT SHORTB IBSHAPER VDD VSS shaper_biquad c1side=24.68u c2side=12.31u rzlength=13.5u
Cpeak OUT VSS 2p
.ends low_copy

* Break the high-Q loop at its OTA output
.subckt high_copy RANGE BYPASS VDD VSS FBX FBD
Xfront RANGE BYPASS AMP IBSHAPER VDD VSS shaper_front
Xcontrol IBSHAPER RANGE SHORT SHORTB VDD VSS shaper_control
Xlow AMP MID MID SHORT SHORTB IBSHAPER VDD VSS shaper_biquad c1side=18.41u c2side=17.97u rzlength=4u
Xhigh MID FBX FBD SHORT SHORTB IBSHAPER VDD VSS shaper_biquad c1side=24.68u c2side=12.31u rzlength=13.5u
Cpeak FBX VSS 2p
.ends high_copy

* Voltage injection in copy 1, current injection in copy 2 (Middlebrook)
Xlow1 RANGE BYPASS VDD VSS LX1 LD1 low_copy
Vlow1 LX1 LD1 DC 0 AC 1
Xlow2 RANGE BYPASS VDD VSS LX2 LD2 low_copy
Vlow2 LX2 LD2 DC 0 AC 0
Ilow2 VSS LD2 DC 0 AC 1
Xhigh1 RANGE BYPASS VDD VSS HX1 HD1 high_copy
Vhigh1 HX1 HD1 DC 0 AC 1
Xhigh2 RANGE BYPASS VDD VSS HX2 HD2 high_copy
Vhigh2 HX2 HD2 DC 0 AC 0
Ihigh2 VSS HD2 DC 0 AC 1

.include ../circuits/bias.sp
.include ../circuits/gain.sp
.include ../circuits/shaper.sp

.control
set num_threads=1
let range_level = 0
let pass = 0
while pass < 2
  alter Vrange dc = $&range_level
  op
  ac dec 40 1k 1G

  * Combine the voltage and current loop gains of each loop
  let tv = -v(LD1)/v(LX1)
  let ti = -(1 + i(Vlow2))/i(Vlow2)
  let loop_low = (tv*ti - 1)/(tv + ti + 2)
  let tv = -v(HD1)/v(HX1)
  let ti = -(1 + i(Vhigh2))/i(Vhigh2)
  let loop_high = (tv*ti - 1)/(tv + ti + 2)
  let low_db = db(loop_low)
  let low_deg = 180/pi*cph(loop_low)
  let high_db = db(loop_high)
  let high_deg = 180/pi*cph(loop_high)

  * Refer each unwrapped phase to its low-frequency value near 0 degrees
  let low_turns = 360*floor((low_deg[0] + 180)/360)
  let high_turns = 360*floor((high_deg[0] + 180)/360)

  * Report each loop on this range
  meas ac f_low when low_db=0
  meas ac phase_low find low_deg at=f_low
  meas ac f_high when high_db=0
  meas ac phase_high find high_deg at=f_high
  let pm = 180 + phase_low - low_turns
  let f_mhz = f_low/1e6
  echo "range = $&range_level"
  echo "crossover_mhz = $&f_mhz"
  echo "pm_deg = $&pm"
  let pm = 180 + phase_high - high_turns
  let f_mhz = f_high/1e6
  echo "crossover_mhz = $&f_mhz"
  echo "pm_deg = $&pm"

  let range_level = @Vsupply[dc]
  let pass = pass + 1
end
.endc
.end
