* Gain against detector leakage

.param cdet=1p ileak=0
.param rip_sine=0 rip_square=0 rip_phase=0 rip_square_delay=0
.param supply_start=1 supply_ramp=1u

* Reset release and range
Vrst rst_src 0 PWL(0 0 200n 0 203n {vdd})
Vrange range_src 0 {vdd}

* Hit
Xhit1 IN STROBE hit q=1.33f t0=7.5u strobe_width=50n

.include harness.sp
.include ../circuits/channel.sp

.control
set num_threads=1
save v(OUT) v(OUTREF) v(VALID) v(VDD)

* Run without leakage
tran 5n 11.5u
let vdiff = v(OUT) - v(OUTREF)
let half = mean(v(VDD)) / 2
meas tran valid_fall_dry when v(VALID)=$&half fall=1
let from_dry = valid_fall_dry - 200n
meas tran held_dry avg vdiff from=$&from_dry to=$&valid_fall_dry
set held_dry_value = $&held_dry

* Run with 0.5 pA
alterparam ileak=0.5p
reset
tran 5n 11.5u
let vdiff = v(OUT) - v(OUTREF)
let half = mean(v(VDD)) / 2
meas tran valid_fall_wet when v(VALID)=$&half fall=1
let from_wet = valid_fall_wet - 200n
meas tran held_wet avg vdiff from=$&from_wet to=$&valid_fall_wet

* Compare gains
let gain_dry = $held_dry_value * 1e3 / 1.33
let gain_wet = held_wet * 1e3 / 1.33
let shift = 100 * abs(gain_wet - gain_dry) / gain_dry
echo "gain_dry_mv_per_fc = $&gain_dry"
echo "gain_leak_mv_per_fc = $&gain_wet"
echo "gain_shift_pct = $&shift"
.endc
.end
