* Held shift under supply ripple

.param cdet=1p ileak=0.5p
.param rip_sine=0 rip_square=0 rip_phase=0 rip_square_delay=0
.param supply_start=1 supply_ramp=1u

* Reset release and range
Vrst rst_src 0 PWL(0 0 200n 0 203n {vdd})
Vrange range_src 0 {vdd}

* Hits
* At 270, 301, 0, 90, 121 and 180 degrees of the 100 kHz sine. At 121 and
* 301 degrees its zero crossing falls midway between freeze and hold. Each
* strobe is 1/6 of the clock period later than the one before. The run
* without ripple has the same hits at the same times.
Xhit1 IN STROBE hit q=0.67f t0=7.5000u strobe_width=20n
Xhit2 IN STROBE hit q=0.67f t0=18.3694u strobe_width=20n
Xhit3 IN STROBE hit q=0.67f t0=30.0167u strobe_width=20n
Xhit4 IN STROBE hit q=0.67f t0=42.5250u strobe_width=20n
Xhit5 IN STROBE hit q=0.67f t0=53.3944u strobe_width=20n
Xhit6 IN STROBE hit q=0.67f t0=65.0417u strobe_width=20n

.include harness.sp
.include ../circuits/channel.sp

.control
set num_threads=1
save v(OUT) v(OUTREF) v(VALID) v(VDD)

* Run without ripple
tran 5n 68.99u
let vdiff = v(OUT) - v(OUTREF)
let valid = v(VALID)
let vdd_mean = mean(v(VDD))
let half = vdd_mean / 2
meas tran valid_fall when v(VALID)=$&half fall=1
let from = valid_fall - 200n
meas tran held avg vdiff from=$&from to=$&valid_fall
let clean_gain = held * 1e3 / 0.67
echo "vdd_v = $&vdd_mean"
echo "clean_gain_mv_per_fc = $&clean_gain"
wrdata clean.txt vdiff valid

* Run with 10 mV of sine and 10 mV of square
alterparam rip_sine=10m
alterparam rip_square=10m
reset
tran 5n 68.99u
let vdiff = v(OUT) - v(OUTREF)
let valid = v(VALID)
wrdata ripple.txt vdiff valid
.endc
.end
