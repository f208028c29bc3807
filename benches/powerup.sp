* Event after power-up from 0 V

.param cdet=1p ileak=0.5p
.param rip_sine=0 rip_square=0 rip_phase=0 rip_square_delay=0
.param supply_start=0 supply_ramp=10u

* Reset release and range
* RST_N stays low for 20 us after VDD reaches its final value, the time the
* bias may take to start. A second low pulse falls in the middle of the
* first event's peak count and must abort it.
Vrst rst_src 0 PWL(0 0 30u 0 30.003u {vdd} 34.0u {vdd} 34.003u 0 34.2u 0 34.203u {vdd})
Vrange range_src 0 0

* Hits
Xhit1 IN STROBE hit q=0.67f t0=33.5u strobe_width=50n
Xhit2 IN STROBE hit q=1.33f t0=38.5u strobe_width=50n

.include harness.sp
.include ../circuits/channel.sp

.control
set num_threads=1
save v(OUT) v(OUTREF) v(VALID) v(BYPASS) v(VDD) v(xdut.VREF) v(xdut.VREFB)

tran 5n 40.5u

let vdiff = v(OUT) - v(OUTREF)
let half = v(VDD)[length(v(VDD)) - 1] / 2
meas tran valid_fall when v(VALID)=$&half fall=1
let from = valid_fall - 200n
meas tran held avg vdiff from=$&from to=$&valid_fall

* Filter error at the end of the bypass
meas tran bypass_fall when v(BYPASS)=$&half fall=1
meas tran vref_at_release find v(xdut.VREF) at=$&bypass_fall
meas tran vrefb_at_release find v(xdut.VREFB) at=$&bypass_fall
let vref_error = abs(vref_at_release - vrefb_at_release) * 1e3
echo "vref_error_mv = $&vref_error"

* Only the second hit may be converted
let gain = held * 1e3 / 1.33
echo "gain_mv_per_fc = $&gain"
.endc
.end
