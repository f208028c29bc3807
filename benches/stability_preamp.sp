* Preamplifier loop stability
.include ../circuits/bias.sp
.include ../circuits/preamp.sp
.include ../circuits/gain.sp

* supply and reference current
Vdd vdd 0 {vdd}
Iref vdd iref dc 1u
Rref vdd iref 20meg

* bypass open, as when armed, through 1 kohm
Vbypass bypass_src 0 dc 0
Rbypass bypass_src bypass 1k
Cbypass bypass 0 50f

* bias block, unused outputs on small loads
Xbias iref bypass vref vrefb vx voref iweak ibpre ibgain ibshaper ibpeak ibdiff vdd 0 bias
Cshaper ibshaper 0 10f
Cpeak ibpeak 0 10f
Cdiff ibdiff 0 10f
Cvoref voref 0 10f

* preamplifier with its loop broken at the core output
Vreset reset 0 dc 0
Cdet in 0 0.5p
Xcore in vref core ibpre bypass vdd 0 preamp_core
Vinject core out dc 0 ac 0
Iinject 0 out dc 0 ac 0
Xgate in out gn gp vdd 0 preamp_gate
Xdriver reset iweak vrefb ibpre gn gp vdd 0 preamp_driver
XCF in out cap_cmim w=5.72u l=5.72u
Cw_in in 0 5f
Cw_out out 0 5f
Cw_gn gn 0 1f

* next stage
Xgain out amp vx ibgain vdd 0 gain

.control
set num_threads=1
op
let supply_level = v(vdd)
set supply = "$&supply_level"

* measuring (gate in weak inversion) then reset (gate on), Cdet 0.5 and 1.5 pF each
set mode = 0
repeat 2
  set cdet = 0.5p
  repeat 2
    alter Cdet = $cdet
    alter Vreset dc = $mode

    * voltage injection, then current injection
    alter Vinject acmag = 1
    alter Iinject acmag = 0
    ac dec 20 1 1g
    set voltage_plot = $curplot
    alter Vinject acmag = 0
    alter Iinject acmag = 1
    ac dec 20 1 1g

    * combine the two runs into the loop gain
    let a = {$voltage_plot}.v(out)
    let d = i(Vinject)
    let tv = -(a + 1)/a
    let ti = -d/(d + 1)
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)
    meas ac crossover when loop_db=0 fall=1
    meas ac phase_at_crossover find loop_phase when loop_db=0 fall=1
    * wrap the margin into -180 to 180 degrees, because the unwrapped phase
    * of the two-stage loop can start a turn away
    let pm_raw = 180 + phase_at_crossover
    let pm_deg = pm_raw - 360*floor((pm_raw + 180)/360)
    let crossover_mhz = crossover/1e6
    echo "reset at $mode V, Cdet $cdet"
    print crossover_mhz
    print pm_deg

    * open-loop gain while measuring, where the gate sits in weak inversion
    if $mode = 0
      meas ac open_loop_db find loop_db at=10
      print open_loop_db
    end
    set cdet = 1.5p
  end
  set mode = $supply
end
.endc
.end
