* Linearity on the 0.5 us range

.param cdet=1p ileak=0.5p
.param rip_sine=0 rip_square=0 rip_phase=0 rip_square_delay=0
.param supply_start=1 supply_ramp=1u

* Reset release and range
Vrst rst_src 0 PWL(0 0 200n 0 203n {vdd})
Vrange range_src 0 0

* Hits
* Five charges out of order, the strobe stepped 10 ns against the clock each time.
Xhit1 IN STROBE hit q=0.67f t0=4.000u strobe_width=50n
Xhit2 IN STROBE hit q=0.133f t0=7.510u strobe_width=50n
Xhit3 IN STROBE hit q=1.33f t0=11.020u strobe_width=50n
Xhit4 IN STROBE hit q=0.4f t0=14.530u strobe_width=50n
Xhit5 IN STROBE hit q=1.0f t0=18.040u strobe_width=50n

.include harness.sp
.include ../circuits/channel.sp

.control
set num_threads=1
save v(OUT) v(OUTREF) v(VALID) v(VDD)
tran 5n 20.1u

let vdiff = v(OUT) - v(OUTREF)
let half = mean(v(VDD)) / 2

* Hold level of each event
meas tran valid_fall1 when v(VALID)=$&half fall=1
let from1 = valid_fall1 - 200n
meas tran held1 avg vdiff from=$&from1 to=$&valid_fall1
let held_mv1 = held1 * 1e3
echo "q_fc = 0.67"
echo "held_mv = $&held_mv1"
meas tran valid_fall2 when v(VALID)=$&half fall=2
let from2 = valid_fall2 - 200n
meas tran held2 avg vdiff from=$&from2 to=$&valid_fall2
let held_mv2 = held2 * 1e3
echo "q_fc = 0.133"
echo "held_mv = $&held_mv2"
meas tran valid_fall3 when v(VALID)=$&half fall=3
let from3 = valid_fall3 - 200n
meas tran held3 avg vdiff from=$&from3 to=$&valid_fall3
let held_mv3 = held3 * 1e3
echo "q_fc = 1.33"
echo "held_mv = $&held_mv3"
meas tran valid_fall4 when v(VALID)=$&half fall=4
let from4 = valid_fall4 - 200n
meas tran held4 avg vdiff from=$&from4 to=$&valid_fall4
let held_mv4 = held4 * 1e3
echo "q_fc = 0.4"
echo "held_mv = $&held_mv4"
meas tran valid_fall5 when v(VALID)=$&half fall=5
let from5 = valid_fall5 - 200n
meas tran held5 avg vdiff from=$&from5 to=$&valid_fall5
let held_mv5 = held5 * 1e3
echo "q_fc = 1.0"
echo "held_mv = $&held_mv5"
.endc
.end
