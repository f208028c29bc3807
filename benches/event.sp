* Event sequence through the whole channel

.param cdet=1p ileak=0.5p
.param rip_sine=0 rip_square=0 rip_phase=0 rip_square_delay=0
.param supply_start=1 supply_ramp=1u

* Reset release and range change
Vrst rst_src 0 PWL(0 0 200n 0 203n {vdd})
Vrange range_src 0 PWL(0 0 11.0u 0 11.003u {vdd})

* Hits
* 0.67 fC on 0.5 us, then a piled-up pair that must give no VALID, the range
* change, 0.67 fC on 2 us with a 20 ns strobe, a hit during recover that must
* force a reset and give no VALID, and 1.33 fC once READY returns. The 20 ns
* strobes of the second pile-up hit and the recover hit fall between clock
* edges, where a synchroniser on the pin would miss them.
Xhit1 IN STROBE hit q=0.67f t0=4.0u strobe_width=100n
Xpile1 IN STROBE hit q=0.67f t0=7.5u strobe_width=50n
Xpile2 IN STROBE hit q=0.67f t0=8.015u strobe_width=20n
Xhit2 IN STROBE hit q=0.67f t0=16.5u strobe_width=20n
Xhit3 IN STROBE hit q=0.67f t0=21.515u strobe_width=20n
Xhit4 IN STROBE hit q=1.33f t0=30.5u strobe_width=50n

.include harness.sp
.include ../circuits/channel.sp

.control
set num_threads=1
save v(OUT) v(OUTREF) v(VALID) v(READY) v(VDD)
tran 5n 34.5u

let vdiff = v(OUT) - v(OUTREF)
let half = mean(v(VDD)) / 2

* Hold levels at the fall of VALID
meas tran valid_fall1 when v(VALID)=$&half fall=1
meas tran valid_fall2 when v(VALID)=$&half fall=2
meas tran valid_fall3 when v(VALID)=$&half fall=3
let from1 = valid_fall1 - 200n
let from2 = valid_fall2 - 200n
let from3 = valid_fall3 - 200n
meas tran held1 avg vdiff from=$&from1 to=$&valid_fall1
meas tran held2 avg vdiff from=$&from2 to=$&valid_fall2
meas tran held3 avg vdiff from=$&from3 to=$&valid_fall3

* Divide by each converted charge
* A VALID from the piled-up pair or the recover hit would take the place of a
* later event and read about twice or half the gain, so the row checks them.
let gain1 = held1 * 1e3 / 0.67
let gain2 = held2 * 1e3 / 0.67
let gain3 = held3 * 1e3 / 1.33
echo "gain_mv_per_fc = $&gain1"
echo "gain_mv_per_fc = $&gain2"
echo "gain_mv_per_fc = $&gain3"

* Change of the held level over VALID, 10 ns in from each edge
meas tran valid_rise1 when v(VALID)=$&half rise=1
meas tran valid_rise2 when v(VALID)=$&half rise=2
meas tran valid_rise3 when v(VALID)=$&half rise=3
let start1 = valid_rise1 + 10n
let start2 = valid_rise2 + 10n
let start3 = valid_rise3 + 10n
let stop1 = valid_fall1 - 10n
let stop2 = valid_fall2 - 10n
let stop3 = valid_fall3 - 10n
meas tran span1 pp vdiff from=$&start1 to=$&stop1
meas tran span2 pp vdiff from=$&start2 to=$&stop2
meas tran span3 pp vdiff from=$&start3 to=$&stop3
let change1_mv = span1 * 1e3
let change2_mv = span2 * 1e3
let change3_mv = span3 * 1e3
echo "valid_change_mv = $&change1_mv"
echo "valid_change_mv = $&change2_mv"
echo "valid_change_mv = $&change3_mv"

* Held levels in millivolts
let held1_mv = held1 * 1e3
let held2_mv = held2 * 1e3
let held3_mv = held3 * 1e3
echo "held_mv = $&held1_mv"
echo "held_mv = $&held2_mv"
echo "held_mv = $&held3_mv"
.endc
.end
