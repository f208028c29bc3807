* Gain at the limits of the strobe delay

.param cdet=1p ileak=0.5p
.param rip_sine=0 rip_square=0 rip_phase=0 rip_square_delay=0
.param supply_start=1 supply_ramp=1u

* Reset release and range
Vrst rst_src 0 PWL(0 0 200n 0 203n {vdd})
Vrange range_src 0 0

* Hits
* The STROBE edge may come from 20 ns before to 30 ns after the charge starts.
Xearly IN STROBE hit q=0.67f t0=4.02u strobe_delay=-20n strobe_width=50n
Xlate IN STROBE hit q=0.67f t0=7.5u strobe_delay=30n strobe_width=50n

.include harness.sp
.include ../circuits/channel.sp

.control
set num_threads=1
save v(OUT) v(OUTREF) v(VALID) v(VDD)
tran 5n 9.6u

let vdiff = v(OUT) - v(OUTREF)
let half = mean(v(VDD)) / 2
meas tran valid_fall1 when v(VALID)=$&half fall=1
meas tran valid_fall2 when v(VALID)=$&half fall=2
let from1 = valid_fall1 - 200n
let from2 = valid_fall2 - 200n
meas tran held_early avg vdiff from=$&from1 to=$&valid_fall1
meas tran held_late avg vdiff from=$&from2 to=$&valid_fall2
let gain_early = held_early * 1e3 / 0.67
let gain_late = held_late * 1e3 / 0.67
let spread = 100 * abs(gain_late - gain_early) / gain_early
echo "gain_mv_per_fc = $&gain_early"
echo "gain_mv_per_fc = $&gain_late"
echo "gain_spread_pct = $&spread"
.endc
.end
