* Reset release and arrival time after READY

.param cdet=1p ileak=0.5p
.param rip_sine=0 rip_square=0 rip_phase=0 rip_square_delay=0
.param supply_start=1 supply_ramp=1u

* Reset release and range
Vrst rst_src 0 PWL(0 0 200n 0 203n {vdd})
Vrange range_src 0 {vdd}

* Hits on the 2 us range
* A strobe with no charge 0.2 us after the first READY, then 0.67 fC arriving
* 0.2, 10 and 50 us after the READY that follows each event. READY comes
* about 169 clock cycles after a strobe, because the sequence is clock-locked.
Xpedestal IN STROBE hit q=0 t0=6.964u strobe_width=50n
Xearly IN STROBE hit q=0.67f t0=15.627u strobe_width=50n
Xmiddle IN STROBE hit q=0.67f t0=34.090u strobe_width=50n
Xlate IN STROBE hit q=0.67f t0=92.553u strobe_width=50n

.include harness.sp
.include ../circuits/channel.sp

.control
set num_threads=1
save v(OUT) v(OUTREF) v(VALID) v(READY) v(RESET) v(STROBE) v(VDD) v(xdut.pre)
tran 5n 97.7u

let vdiff = v(OUT) - v(OUTREF)
let preamp = v(xdut.pre)
let half = mean(v(VDD)) / 2

* Arrival after READY
meas tran ready1 when v(READY)=$&half rise=1
meas tran ready2 when v(READY)=$&half rise=2
meas tran ready3 when v(READY)=$&half rise=3
meas tran ready4 when v(READY)=$&half rise=4
meas tran strobe1 when v(STROBE)=$&half rise=1
meas tran strobe2 when v(STROBE)=$&half rise=2
meas tran strobe3 when v(STROBE)=$&half rise=3
meas tran strobe4 when v(STROBE)=$&half rise=4
let delay1_us = (strobe1 - ready1) * 1e6
let delay2_us = (strobe2 - ready2) * 1e6
let delay3_us = (strobe3 - ready3) * 1e6
let delay4_us = (strobe4 - ready4) * 1e6
echo "arrival_us = $&delay1_us"
echo "arrival_us = $&delay2_us"
echo "arrival_us = $&delay3_us"
echo "arrival_us = $&delay4_us"

* Preamp 1 us after each release, against its level at the end of the reset
let releases = 5
let k = 1
while k <= releases
  meas tran release when v(RESET)=$&half fall=$&k
  let before_from = release - 50n
  let settled = release + 1u
  meas tran before avg preamp from=$&before_from to=$&release
  meas tran after find preamp at=$&settled
  let step_mv = abs(after - before) * 1e3
  echo "release_step_mv = $&step_mv"
  let k = k + 1
end

* Held levels at the fall of each VALID
meas tran valid_fall1 when v(VALID)=$&half fall=1
meas tran valid_fall2 when v(VALID)=$&half fall=2
meas tran valid_fall3 when v(VALID)=$&half fall=3
meas tran valid_fall4 when v(VALID)=$&half fall=4
let from1 = valid_fall1 - 200n
let from2 = valid_fall2 - 200n
let from3 = valid_fall3 - 200n
let from4 = valid_fall4 - 200n
meas tran held1 avg vdiff from=$&from1 to=$&valid_fall1
meas tran held2 avg vdiff from=$&from2 to=$&valid_fall2
meas tran held3 avg vdiff from=$&from3 to=$&valid_fall3
meas tran held4 avg vdiff from=$&from4 to=$&valid_fall4
let pedestal_mv = held1 * 1e3
let held2_mv = held2 * 1e3
let held3_mv = held3 * 1e3
let held4_mv = held4 * 1e3
echo "pedestal_mv = $&pedestal_mv"
echo "held_mv = $&held2_mv"
echo "held_mv = $&held3_mv"
echo "held_mv = $&held4_mv"

* Spread of the three arrivals in electrons at 200 mV/fC
let high23 = (held2 + held3 + abs(held2 - held3)) / 2
let low23 = (held2 + held3 - abs(held2 - held3)) / 2
let highest = (high23 + held4 + abs(high23 - held4)) / 2
let lowest = (low23 + held4 - abs(low23 - held4)) / 2
let spread_e = (highest - lowest) / 0.2 * 1e-15 / 1.602176634e-19
echo "spread_e = $&spread_e"
.endc
.end
