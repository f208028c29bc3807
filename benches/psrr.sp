* Supply rejection of the armed channel

.param cdet=1p ileak=0.5p

* Supply with its AC ripple
Vsupply vdd_src 0 DC {vdd} AC 1
Rsupply vdd_src VDD 1
VSS VSS 0 0

* Detector pad with its leakage
Cdet IN 0 {cdet}
Ileak IN 0 DC {ileak}

* Reference current with finite output resistance
Iref VDD IREF DC 1u
Rref VDD IREF 100Meg

* Controls of the armed state through source resistance
Vlow low 0 0
Vrange range_src 0 {vdd}
Rrange range_src RANGE 1k
Rfreeze low FREEZE 1k
Rhold low HOLD 1k
Rreset low RESET 1k
Rclear low CLEAR 1k
Rbypass low BYPASS 1k
Crange RANGE 0 50f
Cfreeze FREEZE 0 50f
Chold HOLD 0 50f
Creset RESET 0 50f
Cclear CLEAR 0 50f
Cbypass BYPASS 0 50f

* Channel with its pin loads
Xdut IN OUT OUTREF IREF RANGE FREEZE HOLD RESET CLEAR BYPASS VDD VSS channel
Cout OUT 0 2p
Coutref OUTREF 0 2p

.include ../circuits/channel.sp

.control
set num_threads=1
* Gain of the difference amplifier, 1 + 2 R2/RG in circuits/diffamp.sp
let diff_ratio = 2.26

* 2 us range, then 0.5 us
let range_level = @vrange[dc]
set levels = ( "$&range_level" 0 )
foreach level $levels
  * Armed operating point. The outcome of the gmin steps is erratic at ss and
  * -20 C, and ngspice's transient fallback leaves the filtered bias lines or
  * the preamplifier's output far from their levels. A solve also depends on
  * the state that earlier analyses left, so each solve, and the AC analysis
  * that repeats it, starts from a reset circuit. A solve whose VREF, IN or
  * preamplifier output is off is repeated with other steps, and the run fails
  * if none holds.
  set armed = 0
  set solved_with = 1.5
  foreach factor 1.5 3 2.5
    if $armed = 0
      reset
      alter Vrange dc = $level
      option gminfactor=$factor
      op
      let in_error = abs(v(in) - v(xdut.vref))
      let pre_error = abs(v(xdut.pre) - v(xdut.vref))
      let vref_level = v(xdut.vref)
      if in_error < 5m & pre_error < 50m & vref_level > 0.25
        set armed = 1
        set solved_with = $factor
      end
    end
  end
  if $armed = 0
    echo "Error: no armed operating point, VREF $&vref_level V, IN $&in_error V and the preamplifier output $&pre_error V away"
  end
  reset
  alter Vrange dc = $level
  option gminfactor=$solved_with
  ac dec 50 1k 100meg
  echo "range at $level V"

  * Transfers for 10 mV on VDD, referred to the input at 200 mV/fC
  let per_e = 0.01 / 0.2 * 1e-15 / 1.602176634e-19
  let live = mag(v(OUT) - v(OUTREF))
  let follower = mag(v(xdut.xpeak.fol))
  let held = (live + diff_ratio * 2 * follower) * per_e
  let in_uv = mag(v(IN)) * 1e4
  let preamp_uv = mag(v(xdut.pre)) * 1e4
  let gain_uv = mag(v(xdut.amp)) * 1e4
  let shaper_uv = mag(v(xdut.shaped)) * 1e4
  let follower_uv = follower * 1e4
  let live_uv = live * 1e4
  let vref_uv = mag(v(xdut.vref)) * 1e4
  let vx_uv = mag(v(xdut.vx)) * 1e4
  foreach frequency 10k 100k 1meg 5meg 20meg
    meas ac held_at find held at=$frequency
    meas ac in_at find in_uv at=$frequency
    meas ac preamp_at find preamp_uv at=$frequency
    meas ac gain_at find gain_uv at=$frequency
    meas ac shaper_at find shaper_uv at=$frequency
    meas ac follower_at find follower_uv at=$frequency
    meas ac live_at find live_uv at=$frequency
    meas ac vref_at find vref_uv at=$frequency
    meas ac vx_at find vx_uv at=$frequency
    echo "at $frequency Hz, uV for 10 mV: in $&in_at preamp $&preamp_at gain $&gain_at shaper $&shaper_at follower $&follower_at live $&live_at vref $&vref_at vx $&vx_at"
    echo "held_e = $&held_at"
  end
end
.endc
.end
