* Gain against detector capacitance

.param cdet=0.5p ileak=0.5p
.param rip_sine=0 rip_square=0 rip_phase=0 rip_square_delay=0
.param supply_start=1 supply_ramp=1u

* Reset release and range
Vrst rst_src 0 PWL(0 0 200n 0 203n {vdd})
Vrange range_src 0 0

* Hit
Xhit1 IN STROBE hit q=1.33f t0=4.0u strobe_width=50n

.include harness.sp
.include ../circuits/channel.sp

.control
set num_threads=1
save v(OUT) v(OUTREF) v(VALID) v(VDD)

* Run with 0.5 pF
tran 5n 6.1u
let vdiff = v(OUT) - v(OUTREF)
let half = mean(v(VDD)) / 2
meas tran valid_fall_small when v(VALID)=$&half fall=1
let from_small = valid_fall_small - 200n
meas tran held_small avg vdiff from=$&from_small to=$&valid_fall_small
set held_small_value = $&held_small

* Run with 1.5 pF
alterparam cdet=1.5p
reset
tran 5n 6.1u
let vdiff = v(OUT) - v(OUTREF)
let half = mean(v(VDD)) / 2
meas tran valid_fall_large when v(VALID)=$&half fall=1
let from_large = valid_fall_large - 200n
meas tran held_large avg vdiff from=$&from_large to=$&valid_fall_large

* Compare gains
let gain_small = $held_small_value * 1e3 / 1.33
let gain_large = held_large * 1e3 / 1.33
let shift = 100 * abs(gain_large - gain_small) / gain_small
echo "gain_small_mv_per_fc = $&gain_small"
echo "gain_large_mv_per_fc = $&gain_large"
echo "gain_shift_pct = $&shift"
.endc
.end
