* Equivalent noise charge on the 2 us range

.param cdet=1p ileak=0.5p
.param rip_sine=0 rip_square=0 rip_phase=0 rip_square_delay=0
.param supply_start=1 supply_ramp=1u

* Reset release and range
Vrst rst_src 0 PWL(0 0 200n 0 203n {vdd})
Vrange range_src 0 {vdd}

* Hit for the signal per charge
Xhit1 IN STROBE hit q=0.67f t0=7.5u strobe_width=50n

* Leakage shot noise
* A resistor of 2kT/(q Ileak) at its own 27 C has a density of 2q Ileak. The
* 1 F capacitor keeps it out of the operating point.
Rshot IN shot {2*1.380649e-23*300.15/(1.602176634e-19*ileak)} temp=27
Cshot shot 0 1

* Input of the noise analysis: a current into IN with no DC value, so the
* noise analysis has an AC source to refer to. The figure is the output noise.
Inoise 0 IN DC 0 AC 1

.include harness.sp
.include ../circuits/channel.sp

.control
set num_threads=1
set filetype=ascii

* Armed operating point, reached from the held reset
* A failed solve falls back to a short transient, which leaves the filtered
* lines unsettled, so a run whose input is not at VREF is failed here.
op
alter @vop_hold[pwl] = [ 0 0 1 0 ]
op
let armed_error = abs(v(in) - v(xdut.vref))
let vref_level = v(xdut.vref)
if armed_error > 5m | vref_level < 0.25
  echo "Error: no armed operating point, VREF $&vref_level V, IN $&armed_error V away"
end

* Noise at the shaper output while armed
noise v(xdut.SHAPED) Inoise dec 20 1 100meg 1
* The spectral densities are the plot before the integrated noise
setplot previous
write noise.raw

* Signal between freeze and hold
save v(xdut.SHAPED) v(FREEZE) v(HOLD) v(VDD)
tran 5n 11.5u
let half = mean(v(VDD)) / 2
meas tran freeze_time when v(FREEZE)=$&half rise=1
meas tran hold_time when v(HOLD)=$&half rise=1
meas tran shaped_freeze find v(xdut.SHAPED) at=$&freeze_time
meas tran shaped_hold find v(xdut.SHAPED) at=$&hold_time
let interval = hold_time - freeze_time
let per_fc = (shaped_hold - shaped_freeze) / 0.67
echo "sample_interval_s = $&interval"
echo "shaper_v_per_fc = $&per_fc"
.endc
.end
