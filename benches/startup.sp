* Bias start-up from an all-zero supply

* Supply ramp and controls
.param ramp=10u
Vsupply VDD 0 PWL(0 0 {ramp} {vdd})
VSS VSS 0 0
Vbypass BYPASS 0 PWL(0 0 {ramp} {vdd})

* Reference current with a finite source resistance, following the supply
Bref VDD IREF I = 1u*min(1, max(0, v(VDD)/0.9))
Rref VDD IREF 100Meg

Xdut IREF BYPASS VREF VREFB VX VOREF IWEAK IBPRE IBGAIN IBSHAPER IBPEAK IBDIFF VDD VSS bias

* Block loads, each line sunk in a diode through a current sense
Vs1 IBPRE S1 0
Xl1 S1 S1 VSS VSS sg13_lv_nmos w=2u l=2u ng=1
Vs2 IBGAIN S2 0
Xl2 S2 S2 VSS VSS sg13_lv_nmos w=2u l=2u ng=1
Vs3 IBSHAPER S3 0
Xl3 S3 S3 VSS VSS sg13_lv_nmos w=2u l=2u ng=1
Vs4 IBPEAK S4 0
Xl4 S4 S4 VSS VSS sg13_lv_nmos w=2u l=2u ng=1
Vs5 IBDIFF S5 0
Xl5 S5 S5 VSS VSS sg13_lv_nmos w=2u l=2u ng=1
Vs6 IWEAK S6 0
Xl6 S6 S6 VREFB VSS sg13_lv_nmos w=250u l=1u ng=500

* Level loads
Cvref VREF VSS 50f
Rvx VX VGAIN 50k
Xgain VGAIN VGAIN VSS VSS sg13_lv_nmos w=1u l=1u ng=1
Igain VDD VGAIN 1.5u

.include ../circuits/bias.sp

.control
set num_threads=1
save i(Vs1) i(Vs2) i(Vs3) i(Vs4) i(Vs5) i(Vs6) @n.xdut.xmsu.nsg13_lv_nmos[ids] v(VREF) v(VX) v(VOREF)
tran 10n 40u 0 20n

* Settling of each line to 5% of its final value, from the end of the ramp
let tramp = 10e-6
foreach line 1 2 3 4 5 6
  let sense = i(Vs{$line})
  let final = sense[length(sense) - 1]
  let err = abs(sense - final)/abs(final)
  * Start from 1 s so that a failed measure fails the row
  let t_last = 1
  meas tran t_last when err=0.05 cross=LAST
  let settle = (t_last - tramp)*1e6
  if settle < 0
    let settle = 0
  end
  echo "settle_us = $&settle"
end

* Start-up device current after settling
let isu = @n.xdut.xmsu.nsg13_lv_nmos[ids]
let startup = isu[length(isu) - 1]*1e6
echo "startup_ua = $&startup"
.endc
.end
