* Preamplifier charge gain against detector capacitance
.include ../circuits/bias.sp
.include ../circuits/preamp.sp
.include ../circuits/gain.sp

.param cdet=0.5p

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

* detector with its leakage
Cdet in 0 {cdet}
Ileak in 0 dc 0.5p

* A hit before the reset stands for a pile-up, whose charge the reset must
* remove. The measured hit follows once the release has settled.
Ipileup in 0 PULSE(0 {1.33f/150n} 50n 10n 10n 140n 1)
Ihit in 0 PULSE(0 {0.67f/150n} 2.2u 10n 10n 140n 1)

* reset for 14 clock cycles, as from the sequencer, through 1 kohm
Vreset reset_src 0 PULSE(0 {vdd} 400n 2n 2n 696n 1)
Rreset reset_src reset 1k
Creset reset 0 50f

* preamplifier with its next stage
Xpre in out vref vrefb iweak ibpre reset bypass vdd 0 preamp
Xgain out amp vx ibgain vdd 0 gain

.control
set num_threads=1
save v(out)

* run with 0.5 pF
tran 2n 5.3u
meas tran rest_small find v(out) at=0
meas tran released_small find v(out) at=2.1u
meas tran before_small find v(out) at=2.15u
meas tran after_small find v(out) at=5.2u
let release_step = 1e3*(released_small - rest_small)
echo "release_step_mv = $&release_step"
let gain_small = 1e3*(after_small - before_small)/0.67
set gain_small_value = "$&gain_small"

* run with 1.5 pF
alterparam cdet=1.5p
reset
tran 2n 5.3u
meas tran rest_large find v(out) at=0
meas tran released_large find v(out) at=2.1u
meas tran before_large find v(out) at=2.15u
meas tran after_large find v(out) at=5.2u
let release_step = 1e3*(released_large - rest_large)
echo "release_step_mv = $&release_step"
let gain_large = 1e3*(after_large - before_large)/0.67

* compare gains
let shift = 100*abs(gain_large - $gain_small_value)/$gain_small_value
echo "gain_small_mv_per_fc = $gain_small_value"
echo "gain_large_mv_per_fc = $&gain_large"
echo "gain_shift_pct = $&shift"
.endc
.end
