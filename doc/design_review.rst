Design review
=============

The plan of the channel was reviewed twice before and during the first transistor cut. Figures are from the schematic netlists, in the ``signoff run`` of 2026-12-22 whose results the README lists. Each finding below has a failing case, a severity, the fix taken (or the reason for none) and the bench or run that covers it. Bench names are those of ``signoff/channel.toml``, and ``channel:...`` keys are rows of ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At slow_cold, levels made as a beta-multiplier current times rhigh drift with temperature and resistor corner, so the shaper rests on its OTAs' floor and the follower's sink leaves saturation.
     - serious
     - Level current PTAT plus CTAT. VSHAPE comes from an NMOS replica of the follower and its sink, and VX is derived from it so that the gain stage rests at VSHAPE.
     - ``levels`` at the three corners and the crossings (table in ``doc/levels.rst``), ``linearity_500ns`` and ``linearity_2us`` at slow_cold. Still open: VREF spans 0.324 to 0.390 V over the corners and crossings (``make levels`` on 2026-12-22, schematic), and gain_500ns and inl_2us fail at slow_cold (``signoff/pending``).
   * - 2
     - VX and VREF with hundreds of kilohms of source resistance carry the gain-stage divider current and the replica current, so the gain stage rests low and its DC gain falls to about 2.
     - serious
     - VX and VREF are buffered by op-amps in the bias block. The replica's source sits on the buffered VREFB.
     - Every block and channel bench uses the transistor bias block. ``event``, ``linearity_*``.
   * - 3
     - A 20 ns STROBE is seen by the 50 ns clock only part of the time, so an event freezes without a count.
     - serious
     - The STROBE edge sets the freeze latch asynchronously while armed. Its synchronised copy starts the count.
     - ``event`` (20 ns strobe on the 2 us range), ``linearity_*`` (strobe stepped 10 ns against CLK). The logic bench with 20 ns strobes across the clock period is not built yet (``logic_bench`` in pending).
   * - 4
     - In reset, the TG resistance with Cf and the input capacitance forms a lag network that costs the preamp loop up to 70 degrees for Ron between 1 kohm and 0.5 Mohm.
     - serious
     - Reset path of 1 Mohm or more at fast_hot, reset of 14 cycles from hold to the end of clear.
     - ``stability_preamp`` prints the phase margin measuring and in reset, each with Cdet of 0.5 and 1.5 pF.
   * - 5
     - On the 2 us range the held level is a difference of two samples about 3 us apart, so 100 kHz ripple before the switches counts up to 1.62 times, and the 20 MHz residue adds more.
     - serious
     - Budget set as held shift, with a second-order low-pass in front of the follower.
     - ``ripple`` at every corner, events at 0, 90, 180 and 270 degrees and at the two worst phases, the strobe stepped through the clock period. Still open: 9 of 18 events exceed 200 e- (``signoff/pending``).
   * - 6
     - VREF is the preamp's non-inverting input, so its filter's kT/C enters times CT. With 5 pF and 1 Mohm that alone is about 250 e-.
     - serious
     - Filter of 10 Mohm of rhigh with 10 pF (R C^2 = 1e-15 ohm F^2), bypassed at power-up. A MOS pseudo-resistor was tried first and dropped, because the input pair's gate current pulled VREF away through it (``doc/failures.rst``).
     - ``noise`` with the transistor bias block, printing the weighted contribution of each device. The filter's resistors are not among the largest contributors at tt. Still open: enc_2us, an estimate from .noise, is 306 to 467 e- (``signoff/pending``).
   * - 7
     - The time-constant spread left out rhigh's temperature coefficient, so the peak counts sampled before the slowest peak or on the falling overshoot.
     - moderate
     - Peak counts 24 and 63, preamp reset from the hold edge, recover counts from the measured residual.
     - ``linearity_500ns`` at slow_cold with the strobe stepped, ``rearm`` and its ``rearm_residual`` row.
   * - 8
     - A hit whose strobe falls in recover, an RST_N in mid-event and power-up all leave charge on Cf, which clips or shifts the next event.
     - serious
     - A strobe outside armed forces a purge (12 cycles of reset, then clear and recover). A strobe between freeze and hold marks a pile-up and VALID stays low. RST_N enters reset. Power-up holds reset and the VREF bypass.
     - ``event`` (hit during recover, then 1.33 fC at READY), ``powerup`` (supply ramp from 0 V and an RST_N pulse in mid-event).
   * - 9
     - The 30-sample offset run and the channel transients at three corners take 26 to 40 minutes on 8 cores.
     - moderate
     - Every channel transient starts from an operating point and stops at the fall of VALID. One job per sample.
     - CPU time of every bench in the README, from a timed ``signoff run``.
   * - 10
     - The plan's noise arithmetic was low for the TG and leakage shot noise, the 1/f weight and the fast_hot noise bandwidth.
     - moderate
     - Budget corrected.
     - ``noise`` with its per-device contributions at every corner.
   * - 11
     - rhigh mismatch in the four-resistor difference amplifier multiplies the difference between the buffers' rest level and VOREF.
     - moderate
     - VOREF near the buffers' rest level, four large resistors.
     - ``offset``, 30 fixed-seed samples. Still open: 6.65 mV against 5, and the contributors are not split out yet (``signoff/pending``).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The held level averages the last 200 ns of VALID, which is four periods of the 20 MHz ripple, so a rippling output passes the supply row unseen.
     - serious
     - The ripple bench reports the largest deviation of V(OUT) - V(OUTREF) from the ripple-free twin over VALID, less 10 ns at each edge where the hold switch releases. Each event's strobe is 1/6 of the clock period later than the one before.
     - ``ripple``.
   * - 2
     - Without a bypass control and a rule for RST_N, the VREF filter can be released before the bias settles and leave a READY channel railed.
     - serious
     - The sequencer drives BYPASS with the preamp reset while RST_N is low and for 40 cycles after it rises. RST_N must stay low until 20 us after VDD reaches 1.08 V.
     - ``powerup`` with its ``function_powerup`` and ``vref_release`` rows.
   * - 3
     - A 20 ns strobe outside armed, between clock edges, is missed, so a piled-up event is flagged valid and a recover hit is not reset.
     - serious
     - Every STROBE edge that does not start an event toggles a flop clocked by STROBE, whose synchronised change marks a pile-up or forces a purge.
     - ``event`` (a piled-up pair and a recover hit, each with a 20 ns strobe between clock edges).
   * - 4
     - A hit just before READY is neither converted nor reset, and a second hit then freezes on a rising baseline with VALID high.
     - moderate
     - A synchronised outside-armed strobe seen in armed drops READY and purges, so no event started meanwhile reaches VALID.
     - A single Icarus run of the sequencer alone, with a 20 ns strobe 10 ns before the clock edge that ends recover on the 2 us range and a second one 1 us later, gave READY high for two cycles, a purge and no VALID, and the next clean hit gave VALID. That run is not kept. The sweep of STROBE across the READY edge belongs to the logic bench, which is not built yet (``logic_bench`` in pending).
   * - 5
     - The allowed delay from charge to STROBE was not stated, though the 0.5 us gain falls when the strobe comes late.
     - moderate
     - The STROBE edge must come between 20 ns before and 30 ns after the start of the charge (README, Ports).
     - ``strobe_window`` at every corner, with the ``strobe_window`` row.
