* Re-arm after a full-scale event

.param cdet=1p ileak=0.5p
.param rip_sine=0 rip_square=0 rip_phase=0 rip_square_delay=0
.param supply_start=1 supply_ramp=1u
.param large_q=1.33f large_strobe=1

* Reset release and range
Vrst rst_src 0 PWL(0 0 200n 0 203n {vdd})
Vrange range_src 0 {vdd}

* Hits
* The small hit falls just after the READY that follows the large one.
Xhit1 IN STROBE hit q={large_q} t0=7.5u strobe_width=50n strobe={large_strobe}
Xhit2 IN STROBE hit q=0.133f t0=16.1u strobe_width=50n

.include harness.sp
.include ../circuits/channel.sp

.control
set num_threads=1
save v(OUT) v(OUTREF) v(VALID) v(READY) v(STROBE) v(VDD)

* Run with the large event
tran 5n 20.1u
let vdiff = v(OUT) - v(OUTREF)
let half = mean(v(VDD)) / 2
meas tran strobe_time when v(STROBE)=$&half rise=1
meas tran ready_time when v(READY)=$&half rise=2
meas tran valid_fall_after when v(VALID)=$&half fall=2
let from_after = valid_fall_after - 200n
meas tran held_after avg vdiff from=$&from_after to=$&valid_fall_after
set held_after_value = $&held_after
let rearm = (ready_time - strobe_time) * 1e6
let settled = (16.1u - ready_time) * 1e6
echo "rearm_us = $&rearm"
echo "ready_to_hit_us = $&settled"

* Run with the small event alone
alterparam large_q=0
alterparam large_strobe=0
reset
tran 5n 20.1u
let vdiff = v(OUT) - v(OUTREF)
let half = mean(v(VDD)) / 2
meas tran valid_fall_alone when v(VALID)=$&half fall=1
let from_alone = valid_fall_alone - 200n
meas tran held_alone avg vdiff from=$&from_alone to=$&valid_fall_alone

* Residual in percent of full scale
let gain = held_alone / 0.133
let residual = 100 * abs($held_after_value - held_alone) / (gain * 1.33)
echo "residual_pct_fs = $&residual"
.endc
.end
