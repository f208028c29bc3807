* Difference amplifier loop stability

* Supply
Vsupply VDD 0 {vdd}
VSS VSS 0 0
Vlow LOW 0 0

* Loops broken at both amplifiers' inverting inputs (Middlebrook)
* One copy carries a voltage and a current injection at each break, and
* successive AC runs switch them on in turn. A deck of eight copies, each
* with its own bias block, lost its operating point at slow_cold, and the
* transient fallback could not settle the bias block's gate-line filters.
* The peak detector feeds the inputs from the shaper's rest level.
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

Xloop LOW VDD VSS FBXA FBDA FBXB FBDB loop_both
Vinja FBXA FBDA DC 0 AC 0
Vinjb FBXB FBDB DC 0 AC 0
Iinja VSS FBDA DC 0 AC 0
Iinjb VSS FBDB DC 0 AC 0

.include ../circuits/bias.sp
.include ../circuits/peakdet.sp
.include ../circuits/diffamp.sp

.control
set num_threads=1
op

* Loops in order: main, reference, common mode, differential
* The common-mode loop takes equal injections at both breaks, where each
* amplifier is a unity follower, and the differential loop opposite ones.
* Both are read on the main amplifier.
set names = ( main reference common differential )
set mag_a = ( 1 0 1 1 )
set mag_b = ( 0 1 1 1 )
set phase_b = ( 0 0 0 180 )
foreach index 1 2 3 4

  * voltage injection
  alter Iinja acmag=0
  alter Iinjb acmag=0
  alter Vinja acmag=$mag_a[$index]
  alter Vinjb acmag=$mag_b[$index]
  alter Vinjb acphase=$phase_b[$index]
  ac dec 40 1k 1G
  set voltage_plot = $curplot
  if $mag_a[$index] > 0
    let tv = -v(FBDA)/v(FBXA)
  else
    let tv = -v(FBDB)/v(FBXB)
  end

  * current injection
  alter Vinja acmag=0
  alter Vinjb acmag=0
  alter Iinja acmag=$mag_a[$index]
  alter Iinjb acmag=$mag_b[$index]
  alter Iinjb acphase=$phase_b[$index]
  ac dec 40 1k 1G
  if $mag_a[$index] > 0
    let ti = -(1 + i(Vinja))/i(Vinja)
  else
    let ti = -(1 + i(Vinjb))/i(Vinjb)
  end

  * combine the two runs into the loop gain
  let tv = {$voltage_plot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let turns = 360*floor((loop_deg[0] + 180)/360)
  meas ac f_cross when loop_db=0
  meas ac phase_cross find loop_deg at=f_cross
  let pm = 180 + phase_cross - turns
  let f_mhz = f_cross/1e6
  echo "loop = $names[$index]"
  echo "crossover_mhz = $&f_mhz"
  echo "pm_deg = $&pm"
end
.endc
.end
