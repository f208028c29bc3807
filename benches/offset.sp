* Output offset for a strobe with no charge

.param cdet=1p ileak=0.5p
.param rip_sine=0 rip_square=0 rip_phase=0 rip_square_delay=0
.param supply_start=1 supply_ramp=1u

* Reset release and range
Vrst rst_src 0 PWL(0 0 200n 0 203n {vdd})
Vrange range_src 0 0

* Strobe alone
Xhit1 IN STROBE hit q=0 t0=4.0u strobe_width=50n

.include harness.sp
.include ../circuits/channel.sp

.control
set num_threads=1
save v(OUT) v(OUTREF) v(VALID) v(VDD)
tran 5n 6.1u

let vdiff = v(OUT) - v(OUTREF)
let half = mean(v(VDD)) / 2
meas tran valid_fall when v(VALID)=$&half fall=1
let from = valid_fall - 200n
meas tran held avg vdiff from=$&from to=$&valid_fall
let offset = held * 1e3
echo "offset_mv = $&offset"
.endc
.end
