* Shaper OTA loop stability

* Supply and controls
Vsupply VDD 0 {vdd}
VSS VSS 0 0
Vbypass BYPASS 0 0
Vrange RANGE 0 0

* Bias, gain stage as the driver
.subckt shaper_front RANGE BYPASS AMP IBSHAPER IBPEAK VDD VSS
Iref VDD IREF DC 1u
Rref VDD IREF 100Meg
Xbias IREF BYPASS VREF VREFB VX VOREF IWEAK IBPRE IBGAIN IBSHAPER IBPEAK IBDIFF VDD VSS bias
Vpre IBPRE VSS 0.3
Vdiff IBDIFF VSS 0.3
Vweak IWEAK VSS 0.3
Xgain VREFB AMP VX IBGAIN VDD VSS gain
.ends shaper_front

* Both OTA loops broken at their outputs (Middlebrook)
* One copy carries a voltage and a current injection at each break, and
* successive AC runs switch them on in turn. A deck of four copies, each with
* its own bias block, lost its operating point at slow_cold.
.subckt shaper_copy RANGE BYPASS VDD VSS LX LD HX HD
Xfront RANGE BYPASS AMP IBSHAPER IBPEAK VDD VSS shaper_front
Xcontrol IBSHAPER RANGE SHORT SHORTB VDD VSS shaper_control
Xlow AMP LX LD SHORT SHORTB IBSHAPER VDD VSS shaper_biquad c1side=18.41u c2side=17.97u
Xhigh LX HX HD SHORT SHORTB IBSHAPER VDD VSS shaper_biquad c1side=24.68u c2side=12.31u

* peak detector as the load, armed, its input low-pass on HX
Xpeak HX HELD BASE VSS VSS VSS IBPEAK VDD VSS peakdet
.ends shaper_copy

Xcopy RANGE BYPASS VDD VSS LOW_X LOW_D HIGH_X HIGH_D shaper_copy
Vlow LOW_X LOW_D DC 0 AC 0
Ilow VSS LOW_D DC 0 AC 0
Vhigh HIGH_X HIGH_D DC 0 AC 0
Ihigh VSS HIGH_D DC 0 AC 0

.include ../circuits/bias.sp
.include ../circuits/gain.sp
.include ../circuits/shaper.sp
.include ../circuits/peakdet.sp

.control
set num_threads=1
let range_high = @Vsupply[dc]
foreach range 0 1
  let range_level = range_high*$range
  alter Vrange dc = $&range_level
  op
  echo "range = $range"

  * each loop, low-Q first
  foreach loop low high

    * voltage injection
    alter I{$loop} acmag=0
    alter V{$loop} acmag=1
    ac dec 40 1k 1G
    set voltage_plot = $curplot
    alter V{$loop} acmag=0
    let tv = -v({$loop}_d)/v({$loop}_x)

    * current injection
    alter I{$loop} acmag=1
    ac dec 40 1k 1G
    alter I{$loop} acmag=0
    let ti = -(1 + i(V{$loop}))/i(V{$loop})

    * combine the two runs into the loop gain
    let tv = {$voltage_plot}.tv
    let loop_gain = (tv*ti - 1)/(tv + ti + 2)
    let loop_db = db(loop_gain)
    let loop_deg = 180/pi*cph(loop_gain)

    * refer the unwrapped phase to its low-frequency value near 0 degrees
    let turns = 360*floor((loop_deg[0] + 180)/360)
    meas ac f_cross when loop_db=0
    meas ac phase_cross find loop_deg at=f_cross
    let pm = 180 + phase_cross - turns
    let f_mhz = f_cross/1e6
    echo "crossover_mhz = $&f_mhz"
    echo "pm_deg = $&pm"
  end
end
.endc
.end
