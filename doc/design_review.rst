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

Review of the first transistor cut
----------------------------------

The first cut was simulated again block by block at the corners of the limits file. The findings and their fixes are below. Where a row is still missed, its figure is in ``signoff/pending`` and the README's results.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - At every reset release the feedback gate's NMOS dumped its channel charge on Cf (2.3 fC at tt), so the preamplifier stepped 21 to 72 mV, the shaper rested 0.25 V high and every event carried a pedestal of about -11 mV.
     - serious
     - Minimal gate NMOS behind the 1.4 Mohm rhigh. Its gate is released by a 125 nA sink into its own follower copy of VWEAK, a ramp of about 1.2 V/us. The remaining step is mostly the move of the output from its reset level to its rest level, where the gate carries the DC current at IN.
     - ``arrival`` (release_step and arrival_spread rows, pedestal), ``preamp_cdet``.
   * - 13
     - The input device's gate current flows into IN, and a large device shortened the feedback time constant at fast_hot.
     - serious
     - Input pair of 5 um2 a device at L = 0.5 um, which draws about 20 pA at fast_hot (Cf UT / I is 22 times the 3.15 us between freeze and hold). I0 is IWEAK/400, about 25 pA by design (not measured).
     - ``levels`` prints gate_current_pa at every corner and crossing.
   * - 14
     - enc_2us was 390 e- at tt: input pair 312 e-, bias block 210 e-, folding sinks 65 e-.
     - serious
     - Bias lines into the preamplifier filtered, VX filtered ahead of its buffer, VREF filter of 20 Mohm with 15 pF, long folding sinks. The bias block's share fell to about 31 e- at tt. The input pair's 1/f noise, bounded by its gate current, is the rest.
     - ``noise``, whose log lists device totals grouped by block.
   * - 15
     - The preamplifier had 48 dB of open-loop gain, which gave cdet_gain_shift 6.5 %.
     - serious
     - Two-stage preamplifier: folded cascode resting near 0.5 V, then an NMOS common-source output stage with Miller compensation and a lead resistor for reset mode.
     - ``stability_preamp`` prints open_loop_db and pm_deg in both modes, ``cdet``, ``preamp_cdet``.
   * - 16
     - 100 kHz ripple reached the held level through the bias block's level mirror and the preamplifier's load, and at 1 MHz the difference amplifier passed 0.57 of VDD.
     - serious
     - Bias mirror gate lines filtered to VDD, double cascodes on the level current, VX filtered. The difference amplifier is two matched op-amps with a shared gain resistor, so VDD cancels in OUT - OUTREF. The preamplifier's own supply path is still open.
     - ``psrr`` (psrr_band row and each block's transfer), ``ripple`` (supply_ripple row).
   * - 17
     - offset_sigma was 6.65 mV, the ratio of 2.8 multiplying everything behind the switches.
     - moderate
     - Gain of 2.35 behind the switches, follower in its own well so it passes about 0.91, contributors split in the back end.
     - ``offset``, 30 samples.
   * - 18
     - A pile-up cost 13.7 us of dead time, because a strobe during the peak count also forced a purge.
     - moderate
     - A strobe seen during the peak count marks a pile-up only. The reset after hold removes its charge. Dead times are in the README's sequence section.
     - ``event`` (piled-up pair on the 0.5 us range). The sweep of strobes across every state belongs to the logic bench, which is not built yet.
   * - 19
     - The held level rose 0.9 mV (tt) and 1.8 mV (slow_cold) during VALID.
     - moderate
     - The difference amplifier was still settling. The new amplifier meets the row at every corner in the signoff run of 2026-12-22 (at most 0.295 mV, at slow_cold).
     - ``event`` prints valid_change_mv for each event (valid_flatness row).
   * - 20
     - The follower rested at 0.103 V at fast_hot and the preamplifier's PMOS cascode gate was starved.
     - moderate
     - Follower replica with a PTAT lift and its bulk on its source like the follower. Saturation margins of the preamplifier and of the bias level sinks are printed.
     - ``levels`` at the corners and crossings (``doc/levels.rst``).
   * - 21
     - Each rippled event was compared with a ripple-free twin at another time after READY.
     - minor
     - The run without ripple has the same hits at the same times.
     - ``ripple``.

Review of the plan for the second cut
-------------------------------------

Before the second cut, the plan of its changes was read against the specification, the first cut and the kit's model files, by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - An input device of 10 um2 at L = 2 um runs in strong inversion at 15 to 30 uA, puts the tail in triode at slow_cold and draws more gate current.
     - serious
     - Input pair at L = 0.5 um, 5 um2 a device, in weak inversion.
     - ``levels`` (margins and gate current), ``noise``.
   * - 23
     - I0 does not limit the current into IN, so the feedback resistance is UT/(I0 - I) around the rest and the output rests off VREF by UT ln(I0/(I0 - I)).
     - serious
     - I0 about 25 pA against 20 pA at fast_hot. The rest offset is part of the release step and stays open.
     - ``levels`` (preamp output against VREF), ``arrival``.
   * - 24
     - A dummy on IN injects its charge after the main device is off, and its gate at VDD couples supply onto IN.
     - serious
     - No dummy on IN. The release ramp ends on its own copy of VWEAK.
     - ``arrival``, ``psrr``.
   * - 25
     - An event right after READY on the 0.5 us range can still see the tail of the release ramp, which lasts 0.6 to 0.85 us of the 1.2 us recover count.
     - moderate
     - Not changed. The recover counts are kept until the release step is met, because a longer count moves every bench's hit times.
     - ``linearity_500ns`` (events 0.3 us after READY), ``arrival`` on the 2 us range. No row covers an event at READY on the 0.5 us range yet.
   * - 26
     - The preamplifier's matched difference amplifier does not cancel the main amplifier's own supply error.
     - moderate
     - Both amplifiers identical, each with its own small supply transfer.
     - ``psrr``.
   * - 27
     - The freeze latch and the pile-up toggle both sample READY on the STROBE edge, so a strobe inside READY's setup window could be caught by neither.
     - minor
     - Not changed yet. Belongs to the logic bench with STROBE swept across the READY edge.
     - ``logic_bench`` (not built, listed in ``signoff/pending``).
   * - 28
     - The VREF filter's bypass at power-up: the buffer charges the filters slowly at slow_cold.
     - moderate
     - RST_N stays low until 20 us after VDD reaches 1.08 V, and BYPASS is high while RST_N is low, so the filters charge for 22 us or more before the bypass opens. With the second cut's larger filters this is not enough at slow_cold: vref_release reads 50.6 mV there in the signoff run of 2026-12-22, and is open.
     - ``powerup`` (vref_release row at every corner).

Review of the changed architecture
----------------------------------

The second cut changed the difference amplifier, the follower and the bias block, and proposed a two-stage preamplifier. The changes were read against the circuits and the kit's model, rule and LVS files, by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - With the follower's body effect gone and the preamplifier's gain restored, the channel gain reaches about 223 mV/fC at tt and 247 at fast_hot.
     - serious
     - Not changed. The signoff run of 2026-12-22 gives 225 mV/fC on the 0.5 us range at fast_hot and 166 at slow_cold (schematic), so the spread, not the centre, sets the margin.
     - ``linearity_*`` and ``event`` at fast_hot and slow_cold.
   * - 30
     - The bias level sink went into triode at slow_cold, because its cascode took the room under vcpm.
     - serious
     - The sink's cascode is removed (the loop that sets its source already fixes its current) and the master's drop is three quarters of what it was. The sink has 0.109 V of margin at slow_cold.
     - ``levels`` prints bias_level_sink_margin_v and the master's margins.
   * - 31
     - Each op-amp of the difference amplifier has about 1.3 mV of offset sigma, which counts 2.35 times into OUT - OUTREF.
     - serious
     - Input pairs of 80u/2u, loads in weak inversion, larger buffer followers, split recorded in ``doc/failures.rst``. The signoff run gives 2.12 mV.
     - ``offset``, 30 samples.
   * - 32
     - In bypass the VREF buffer charges two 15 pF filters, which takes about 30 us at slow_cold.
     - moderate
     - Not yet closed, as finding 28 shows at slow_cold.
     - ``powerup`` at every corner, ``startup``.
   * - 33
     - A two-stage preamplifier with plain Miller compensation has too little margin in reset mode, and a PMOS output stage passes VDD to OUT above the dominant pole.
     - moderate
     - NMOS output stage whose PMOS source takes its gate from a line tied to VDD, with a lead resistor in series with the Miller capacitor.
     - ``stability_preamp`` in reset mode at every corner, ``psrr``.
   * - 34
     - The follower replica kept its bulk on VSS, so FOL sat 0.05 to 0.08 V higher than designed.
     - moderate
     - The replica's bulk is on its source, like the follower.
     - ``levels``.
   * - 35
     - The 10 Mohm bias line filter carries the mirrors' gate current, about 4.5 mV of drop at fast_hot.
     - minor
     - Not changed. Block currents read about 5 % low at fast_hot, within the levels table.
     - ``levels``, ``power``.
   * - 36
     - The isolation junctions of the follower's well are not in the schematic.
     - minor
     - Not changed yet. The back end is not drawn, and its well junction to the substrate adds about 30 fF to FOL.
     - Listed as open with the back end's layout.
   * - 37
     - The difference amplifier's PMOS bias mirror drew 2 uA for nothing.
     - minor
     - Not changed yet.
     - ``power`` (0.335 mW at tt).

Checked and found sound in this review: the output swing at slow_cold for a full-scale event, the resistor mismatch of the new difference amplifier (gain only), the supply cancellation between its two amplifiers, settling within the settle count, the isolated p-well (the kit has it, with its own LVS layer), rhigh drawn over a VDD n-well, the core cascodes at slow_cold, the BYPASS release injection, and the new pile-up and purge rule.

Review of the gate-current return
---------------------------------

To meet the release step, an NMOS of 9 um2 with its gate on IN was added to return the input pair's gate current by its own tunnelling, and the feedback gate's NMOS and the replica were halved in width. Before the change was kept, it was read against the circuits, the extracted netlists, the operating points of the runs behind it and the kit's model files, by hand calculation and without simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - The NMOS and PMOS tunnelling currents do not track. The return device took 26.4 pA against the input device's 22.0 pA at fast_hot, so the net current at IN changed sign there and the feedback gate ran in its limiting direction. At fast_slow_passives about -12 pA was estimated, which a channel with I0 2.3 sigma low would not carry.
     - serious
     - The return device is removed. No single size both keeps the sign over the kit's corners and crossings and cancels most of the current.
     - ``levels`` (gate current), ``arrival`` at the three corners.
   * - 39
     - The release step's gain came mostly from the narrower gate NMOS and the x routing, not from the return device, while arrival_spread rose from 136 to 228 e- at fast_hot and the pedestal changed sign.
     - serious
     - The narrower gate NMOS and the x routing are kept without the return device. arrival_spread stays open with its cause in ``doc/failures.rst``.
     - ``arrival`` at the three corners.
   * - 40
     - The ramp's end GN sits on vlow, set by a follower of other size than the one that makes VWEAK, so it sits 17.7 mV below VWEAK at slow_cold and 12.8 mV above at fast_hot. I0 is about 18 pA at tt, 43 pA at fast_hot and 5 to 8 pA at slow_cold rather than 25 pA, and its mismatch spread grows with the halved gate NMOS.
     - moderate
     - Not changed yet. The two followers should be identical, and the gate NMOS's width chosen from a mismatch run.
     - ``levels`` prints I0 as ``i0_pa`` (24.8 pA at tt, 20.8 at slow_cold, 28.4 at fast_hot, extracted preamplifier, ``make levels`` on 3594aff) and GN beside VWEAK. The followers are listed in ``signoff/pending`` (levels_i0).
   * - 41
     - The return device added about 3 fF of wiring and its gate capacitance to IN, which raised enc_2us at tt from 291.6 to 296.4 e-.
     - moderate
     - Gone with the return device.
     - ``noise``.
   * - 42
     - The return device's shot noise and the unmodelled 1/f noise of its tunnelling current.
     - minor
     - Gone with the return device.
     - ``noise``.
   * - 43
     - A large capacitance from IN to the cascode row's VSS would couple VSS disturbances onto Cf, and no bench drives VSS.
     - minor
     - Gone with the return device. IN's capacitance to VSS is its shield, 30 fF.
     - ``psrr`` drives VDD only. A VSS injection deck is not built.
   * - 44
     - The levels bench prints the input device's gate current less 0.5 pA, not the current that the feedback gate carries.
     - minor
     - The levels bench now prints the channel current of the gate's NMOS and PMOS as ``gate_current_pa`` (-4.4 pA at tt, -1.0 at slow_cold, -17.7 at fast_hot, extracted preamplifier, ``make levels`` on 3594aff).
     - ``levels``.

Not checked by hand in this review: the sf and fs process corners, slow_hot, fast_cold, and the remaining cause of the arrival spread.

Review of the power-up bypass, the shaper's compensation and the preamplifier's headroom
-----------------------------------------------------------------------------------------

Three changes were read against the circuits, the extracted netlists, the logs of their runs and the kit's model files, by hand calculation and without simulation: the preamplifier's power-up bypass (e53c76d), the shaper OTA compensated through a split input pair (4a6384b), and a change to the preamplifier's diode-side headroom that was still being made in a separate worktree (its uncommitted state of 08:45 on 88372e0, not merged). Findings 53 to 60 belong to that unmerged change, and stand as its review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - After every fall of BYPASS (at power-up and after each RST_N) the gate-leakage drops on the two bypassed lines build up again, with time constants of about 50 and 26 us at tt (35 and 18 us at fast_hot, 70 and 36 us at slow_cold), while READY comes 4.5 us after BYPASS falls. The held level of 0.67 fC moves by up to 1.95 mV at fast_hot 13 us after BYPASS falls, and by 0.08 mV or less after 90 us.
     - moderate
     - Not changed yet. A wait of about 90 us with BYPASS low and reset held before the first READY, or a bypass tied to a power-on condition that RST_N does not repeat. The README should give the settling time after RST_N.
     - ``arrival``, ``linearity_2us`` (events 6 to 42 us after BYPASS). No bench holds events after a mid-run RST_N.
   * - 46
     - arrival_spread now mixes this build-up with the release relaxation that it is meant to judge. At fast_hot it fell from 154.9 to 112.3 e- only because the early events were lifted by 1.95 and 1.36 mV; at tt it rose from 27.6 to 43.6 e-.
     - moderate
     - Hits 90 us or more after BYPASS falls, with the wait of finding 45. The pending row carries the figures of the last sign-off run.
     - ``arrival`` at the three corners.
   * - 47
     - The wait cannot be made by raising the power-up count: BYPASS stays high through that count, and the count is cast to 8 bits, so 1800 would load 7 and open the bypass after 0.4 us.
     - minor
     - A state of its own with BYPASS low, a wider counter, and an assertion on the count's width in place of the silent cast.
     - ``powerup``; the logic bench (not built, listed in ``signoff/pending``).
   * - 48
     - At slow_cold the lines settle by about 30 us in the recorded copy, and BYPASS falls at 32.06 us in ``powerup``, a 2 us margin at the shortest RST_N delay that the README allows. No crossing has been run.
     - minor
     - Not changed yet. Run ``powerup`` at slow_cold_1v32 and slow_hot, and lengthen the bypass (up to 255 cycles fits the counter) if the margin shrinks.
     - ``powerup``, slow_cold only.
   * - 49
     - Each shaper OTA now draws 40 uA, so the shaper takes 82 uA against 2 x 30 uA in the plan, and the analog power at tt is 0.364 mW against 0.4. The high-Q loop on the 0.5 us range crosses at 25.6 MHz at tt against the plan's 30 MHz.
     - minor
     - The plan's table and current total are out of date; no circuit change is needed for the rows.
     - ``power`` (tt), ``stability_shaper``.
   * - 50
     - The bank switches' PMOS bulks stay on VDD, and 3 to 4 fF a switch (estimate) still couples the raw supply into the resistor chains, the likely remainder of the 75 uV that the switches pass at 1 MHz.
     - minor
     - Not changed yet. XMswp's bulk on VLOGIC in its own well.
     - ``psrr`` at the three corners.
   * - 51
     - At slow_cold the OTA's drain halves are short of drain voltage near the top of the swing: about 0.12 V at full scale from the 0.70 V rest, about 0.03 V at the plan's 0.93 V ceiling, against the 0.09 to 0.1 V a drain half needs (estimate). Linearity at slow_cold reads 0.62 % FS on the 0.5 us range.
     - minor
     - None while the rest stays near 0.70 V. The levels bench should print D1, S2 and the split sinks' margins.
     - ``linearity_500ns`` at slow_cold; ``levels`` prints only the tails.
   * - 52
     - The new nodes S1 and TAIL, and D1, carry no estimated wire load; S2 has 2 fF.
     - minor
     - Not changed yet. Loads on S1, TAIL and D1.
     - ``stability_shaper``.
   * - 53
     - In the unmerged headroom change, ``preamp_cdet`` at slow_cold reads 15.91 and 16.14 mV/fC against 17.66 and 17.68 (a 9.9 % loss, Cdet shift 0.11 to 1.43 %), while the gate's end level moved onto VWEAK (+18 mV at slow_cold). Only about 2 % of the loss is explained by hand. The channel's 185 mV/fC at slow_cold would reach the 170 mV/fC floor.
     - serious
     - Linearity and event at slow_cold and fast_hot on that tree, and I0 chosen again once the gate sits on VWEAK.
     - ``preamp_cdet``; linearity at slow_cold (not run on that tree).
   * - 54
     - ``stability_preamp`` simulates the schematic core without wiring, while the extraction carries 139 and 143 fF on fa and fb and 72 fF on first. With the cascode current halved to 3 uA the folding-node pole falls from about 150 to 57 MHz (estimate), and reset mode at fast_hot_1v08 could sit at 47 to 59 degrees on the drawn preamplifier. At the merged 6 uA the same wiring costs about 6 degrees.
     - serious
     - The extracted node capacitances in ``stability_preamp``, or the loop broken in a copy of the merged netlist, at fast_hot, fast_hot_1v08 and fast_cold.
     - ``stability_preamp`` (schematic only today).
   * - 55
     - The unmerged change reads release_step 1.98 mV at fast_hot (1.25 before) and 1.29 mV at tt, 1 % under the 2 mV limit, and the cause is not separated.
     - moderate
     - ``arrival`` at the three corners on a tree rebased on the bypass.
     - ``arrival``.
   * - 56
     - The PMOS side of that change has thin margins: the mirrors 12 and 13 mV at fast_hot_1v08, cascode B 13 mV at fast_slow_passives, the tail 16 mV at slow_fast_passives, because the new vcp generator splits the headroom unevenly over the corners.
     - moderate
     - The vcp diode at the cascode's current density and the resistor set for an even split.
     - ``levels`` at the corners and crossings.
   * - 57
     - That change is based on a commit without the bypass and the shaper change, and will conflict with them in the preamplifier's circuit and layout; its figures can't be compared with the merged channel.
     - moderate
     - Rebase, extract again, and rerun cdet, arrival, levels, stability, noise, psrr and linearity at the three corners.
     - All of these.
   * - 58
     - In that change XRCP's body sits on VSS while vcp is referred to VDD, so vcp holds about 1.2 % of a 100 kHz ripple (0.06 % before).
     - minor
     - Body on VDD, drawn over a VDD-tied n-well, as for the bias lines.
     - ``psrr``.
   * - 59
     - The new spine lines vcnd and vcpd are placed by name, so a VSS-referred line runs beside a VDD-referred one (6.6 fF between them).
     - minor
     - vcnd beside vcn and vcn2, vcpd beside vcp.
     - ``psrr``, ``arrival``.
   * - 60
     - Two comment figures in that change are wrong (0.4 uA for 0.49 uA, 0.11 V for 83 mV).
     - minor
     - Correct them.
     - None.

Checked and found sound in this review: the bypass switches' off leakage (fA), release charge (under 2 fC, 0.13 mV of kick), junctions, settling during the bypass (about 1 us) and the placement of their drive lines (no capacitance to IN, x, first, OUT or gp in the merged extraction); the split-pair OTA's stability with the armed peak detector as load (95.5 to 104.5 degrees), slewing (5 V/us against about 0.7 V/us needed), split-node headroom at slow_cold (about 0.2 V), offset (about 2.9 mV sigma an OTA, estimate), noise and filtered inverter supply (a 25 to 40 mV dip at a RANGE change, recovering in 1.8 us). In the unmerged headroom change: every preamplifier cascode, sink and mirror saturated at the three corners and six crossings, GN within 1 mV of VWEAK, a smaller gate current (3.8, 0.76 and 15.0 pA), enc_2us 281.1 e- at tt, and reset-mode margins of at least 63.6 degrees on the schematic core.

Not checked in this review: psrr, noise and stability at slow_cold, fast_hot and the crossings with the bypass in, the rebuild of the bias block's own bypassed lines after BYPASS, stability_shaper at the crossings, linearity_500ns at fast_hot, the OTA's inner loop through its compensation capacitor, the sf and fs process corners.

Found at the crossings
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 61
     - At slow_fast_passives 1.33 fC lifts the shaper past its OTAs' range, 1.58 % FS INL.
     - serious
     - Moderate-inversion follower and replica, held levels 30 mV lower, difference ratio 2.26.
     - Both linearity benches in ``make crossings``.

Found in the netlists and the README
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 62
     - The bias block's level loop carried an ideal 50 fF capacitor, not the kit's device.
     - minor
     - A 5.72 um cap_cmim; the loop holds 88 to 91 degrees with or without it (scratch AC deck, schematic).
     - ``startup``, ``psrr``.
   * - 63
     - The README's power-up wait and Cdet row omitted their conditions: a supply ramp of 10 us or longer, and the 0.5 us range.
     - minor
     - Name both where they are stated.
     - ``startup``; the 2 us range by none.
