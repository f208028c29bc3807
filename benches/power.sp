* Idle supply power

.param cdet=1p ileak=0.5p
.param rip_sine=0 rip_square=0 rip_phase=0 rip_square_delay=0
.param supply_start=1 supply_ramp=1u

* Reset release and range
Vrst rst_src 0 PWL(0 0 200n 0 203n {vdd})
Vrange range_src 0 0

.include harness.sp
.include ../circuits/channel.sp

.control
set num_threads=1
save v(READY) v(VDD) vsupply#branch
tran 5n 4.6u

* Average over armed idle
let half = mean(v(VDD)) / 2
meas tran ready_rise when v(READY)=$&half rise=1
let from = ready_rise + 100n
let to = from + 1u
meas tran supply_current avg vsupply#branch from=$&from to=$&to
let power = -supply_current * mean(v(VDD)) * 1e3
echo "power_mw = $&power"
.endc
.end
