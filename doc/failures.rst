Design failures
===============

Each failure met while the transistor cuts were brought up, with its cause and the fix. Figures are from the schematic, through ``signoff sim signoff/channel.toml BENCH --corner CORNER`` unless said otherwise.

Every control read as unknown
-----------------------------

Every high output of the sequencer read exactly half the supply in the first d_cosim run. ngspice node names are not case-sensitive, so the digital nodes ``fr`` and the analog nodes ``FR`` of the bridges were one node driven twice. The digital nodes now carry a ``d_`` prefix (``benches/harness.sp``).

Controls lost after an ngspice reset
------------------------------------

In a deck with two transients (``leakage``, ``cdet``, ``rearm``, ``ripple``), the second run lost the hold of its first event. The d_cosim shim for Verilator keeps its table of last outputs across ``reset`` and sends only changes, while the model itself starts afresh. An output that ended the first run high and starts the second run high is never sent, and its node stays low. The wrapper ``rtl/sequencer_cosim.v`` now holds every output low for two clock edges after the model is built, so each level that follows is a change.

Ripple deviation on the VALID edge
----------------------------------

The hold switch releases on the clock edge that ends VALID, so the last samples of a VALID pulse can catch the output moving. The ripple measurement leaves out 10 ns at each end of the pulse (``benches/measure.py``).

Peak detector buffers loaded by the difference amplifier
--------------------------------------------------------

The frozen baseline BASE moved 6.7 mV during a 0.67 fC event while its capacitor moved 0.7 mV (``event``, tt). The current into the difference amplifier's 100 kohm input resistors changes with the signal, and the PMOS buffers had about 17 kohm of output resistance at 3 uA in moderate inversion. The input resistors are now 250 kohm and the buffers run at 5 uA in weak inversion (32 um / 1 um), which leaves 2.6 mV.

Channel gain under the row
--------------------------

The first full channel gave 128 to 136 mV/fC (``event``, tt) against 170 to 230. Besides the loading above, the preamplifier gives 17.8 mV/fC rather than 20, and the follower with its buffer passes 0.77 of the shaper step rather than 0.85. The difference amplifier's ratio was raised from 2.35 to 2.8 (five and fourteen units of 50 kohm), which gave 177.6 to 186.5 mV/fC.

Difference amplifier phase margin
---------------------------------

Both loops of the difference amplifier had about 20 degrees (``stability_diffamp``, tt). The 0.4 pF Miller capacitor put the unity-gain frequency of the OUTREF follower above the second-stage pole on the 2 pF pin load. The second stage now runs at 10 uA and the Miller capacitor is 3.2 pF, which gives 65 degrees or more at tt, slow_cold and fast_hot.

VREF pulled away from its buffer
--------------------------------

The operating point put VREF at 0.78 V while its buffer VREFB sat at 0.351 V (``levels``, tt). The PMOS pseudo-resistor of the filter can't carry the gate tunnelling current of the preamplifier's input pair (15 pA at tt, 43 pA at fast_hot for 24 um2 of gate) without a drop of hundreds of millivolts, so VREF crept off after every bypass. The filter is now 10 Mohm of rhigh with 10 pF, which meets R C^2 = 1e-15 ohm F^2 and drops 0.2 mV.

Preamplifier output below VREF
------------------------------

With VREF fixed, the preamplifier rested 19 mV under VREF at tt and 40 mV under it at fast_hot, so the shaper sat on its OTAs' floor at fast_hot (0.44 V). The feedback gate must carry the input pair's gate current into IN, and at fast_hot that current exceeded the gate's I0 of about 20 pA. The input pair was cut from 24 um2 to 2.9 um2 of gate (16 um / 0.18 um, same W/L), which leaves 6.4 mV at tt and 18 mV at fast_hot. The fast_hot level is still too low for the shaper and the follower, and stays open in ``signoff/pending``. The smaller gate also raises the 1/f noise.

Noise bench gave no value
-------------------------

The enc_2us row errored at every corner in CI, because ngspice aborted the noise analysis ("no such plot named noise1"). Its input source was the harness's leakage source, which has no AC value. The bench now has its own input source with AC 1 and no DC value, since the figure is weighted from the output noise alone. The first run of the fixed bench gave 390 e- at tt (``signoff sim signoff/channel.toml noise --corner tt``), and the row stays open.

Sequencer refused by Icarus
---------------------------

Icarus 13 stopped on the ``inside`` operator in the sequencer's output decodes ("sorry: inside expressions not supported yet"), so the reset test in Icarus could not have compiled it. The decodes are now plain comparisons, and the separate ``clear_latch`` register, which always equalled ``clear``, is gone. The event bench gives the same figures at tt (``make event``).

Start-up figure from a failed measure
-------------------------------------

The startup bench clamps a settling time before the end of the supply ramp to 0 us. A failed measure keeps the value of the line before it, so a failed measure would have passed as 0 us too. Each measure now starts from 1 s, so a failure fails the row. The bias lines settle 7.3 to 7.6 us into the 10 us ramp at tt (``signoff sim signoff/channel.toml startup --corner tt``).

Release step read against the armed rest
----------------------------------------

The first ``arrival`` bench compared the preamplifier output 1 us after each release with its level just before the event's strobe, and read 1.1 to 14.9 mV at tt. That level already held the step of the release before, so the figure hid the step. The bench now compares with the mean of the last 50 ns of the reset, and reads 44.2 to 44.7 mV on the first cut (``signoff sim signoff/channel.toml arrival --corner tt``).

Held level creeping over VALID
------------------------------

The held level rose 0.45 to 1.0 mV over VALID at tt (``event``, first cut), while HELD - BASE moved 0.03 mV. The difference amplifier was still settling. It is now two matched op-amps with a shared gain resistor, which gives 0.08 mV at tt. At slow_cold it still moves 1.96 mV, because the differential loop crosses near 0.8 MHz.

Supply entering through a one-sided dummy
-----------------------------------------

With a dummy on only the freeze side of the clear switch, the held state passed 1.1e-3 of VDD to HELD - BASE (scratch AC deck of the back end, tt). A half-size dummy on each side brought it to 2e-7. A 10 fF wire load left on OUTREF alone gave 6e-3 at 5 MHz, and was removed.

Difference amplifier margin with a smaller Miller capacitor
-----------------------------------------------------------

A 1.6 pF Miller capacitor in the new difference amplifier left 38 degrees at fast_hot (``stability_diffamp``). It is 2.7 pF, which gives 64 degrees.

Feedback gate released too slowly at slow_cold
----------------------------------------------

The first slow release pulled the gate's NMOS down through a device with almost no overdrive against VWEAK (0.57 V at slow_cold), so the release took over 4 us and the preamplifier gave 0.58 mV/fC (``preamp_cdet``, slow_cold). The gate is now discharged by a 125 nA sink into its own follower copy of VWEAK.

Release charge dumped into the replica
--------------------------------------

Discharging the 100 fF gate ramp capacitor into the VWEAK replica node left the gate 40 mV under VWEAK, because the replica loop recovers at 10 nA, and the preamplifier stepped 12.5 mV (``preamp_cdet``, tt). The ramp now ends on a separate follower copy of VWEAK.

Reset-mode phase margin
-----------------------

With the new preamplifier core the reset-mode phase margin was 49 to 55 degrees at tt and fast_hot (``stability_preamp``), because the lag of the 1.4 Mohm reset path against the input capacitance sat near crossover. A 200 kohm in series with the output compensation capacitor puts a zero near 4 MHz, which gives 62 degrees or more.

Bias lines following the filter's body
--------------------------------------

Filtering the bias mirror's gate lines through rhigh left 3.5 mV/V of VDD on them at every frequency (scratch AC deck of the bias block, tt), because the resistor body's capacitance went to VSS. The resistors now have their body on VDD, which the layout must draw in a VDD-tied n-well.

Level current following VDD
---------------------------

The level current moved 3.4 %/V with VDD at DC (scratch DC sweep of the bias block, tt). Its single cascodes in deep weak inversion held a gm ro of about 40. Double cascodes on the core leg and the level sinks, and a cascode on the CTAT leg, give 0.12 %/V at tt and 0.26 %/V at fast_hot.

Operating point lost in long resistor chains
--------------------------------------------

After the VREF and VX filters grew, the levels bench and then the noise bench failed their operating point at tt on different commits. Fewer, longer rhigh segments fixed the levels bench. The noise bench converged at tt on the merged channel (``signoff sim signoff/channel.toml noise --corner tt``, 287 e-), but the operating point is marginal.

Preamplifier gain short of 66 dB with its output at VREF
--------------------------------------------------------

The folded cascode with its output at VREF (0.35 V) left about 0.1 V for the output-side NMOS cascode and sink, so its open-loop gain stayed at 57 dB (tt) and 48 dB (fast_hot), and cdet_gain_shift read 3.78 % at tt (``stability_preamp``, ``cdet``). The preamplifier is now two stages: the folded cascode rests near 0.5 V at node ``first``, and an NMOS common-source stage drives OUT. It gives 84 to 93 dB and 0.40 % at tt.

Two-stage preamplifier loop readings
------------------------------------

The stability bench printed 444.9 degrees for the two-stage loop at tt, because its phase starts a turn away. It now wraps the margin into plus or minus 180 degrees. With a 0.5 pF Miller capacitor, reset mode at Cdet 1.5 pF gave 46 degrees at tt, and a nulling resistor above about 60 kohm pushed the crossover to 25 to 40 MHz. The capacitor is 0.15 pF with about 60 kohm (XRZ), which gives 60.7 degrees or more at every corner.

Supply reaching IN through the folding node
-------------------------------------------

The two-stage preamplifier moved IN 2.46 mV per volt of VDD at 10 kHz, and the channel's psrr figure rose from 202 to 603 e- at tt. A supply-split AC deck, every VDD pin of the preamplifier fed from its own source, showed the cause. The mirror's diode node follows VDD, and the NMOS cascode on that side passes about 3 % of it to its folding node, where the sink's conductance turns it into an unbalanced current. Three changes were tried and recorded:

- Source degeneration of a wider PMOS mirror (30 kohm): 2.58 mV/V at 10 kHz, worse above 1 MHz. Not kept.
- NMOS cascodes of 20u/2u: 543 e- at tt, but the reset-mode margin at fast_hot fell to 58.2 degrees. Not kept.
- rhigh of about 7.5 kohm under the folding sinks, a raised cascode level and a narrower output device: 1.17 to 1.27 mV/V and 480 e- at tt, but the reset-mode margin at fast_hot fell to 57.7 degrees. Not kept.

The preamplifier stays as merged, and psrr_band is open.

Gate lines coupling onto IN in the layout
-----------------------------------------

The first extraction of the two-stage preamplifier read 27.0 mV/fC at tt, above 1/Cf (``signoff sim signoff/preamp.toml preamp_cdet --corner tt``). Magic found 1.87 fF from IN to gn and 1.79 fF from IN to gp, because the switches' gate straps ran beside IN across each channel, and gn still falls for microseconds after the release. IN's tracks now run at the foot of their channels on the switches' far strips, which leaves 0.08 and 0.15 fF.

Difference amplifier samples that stopped
-----------------------------------------

Three of the 30 offset samples stopped with 'timestep too small' at the gain resistor's midpoint. The 94 short rhigh units in series left femtofarad nodes between them. Each resistor is now one long rhigh, and the 30 samples run.

Difference amplifier offset
---------------------------

The 30-sample split on an intermediate design gave 4.39 mV of the 5.01 mV sigma from the two op-amps and 2.10 mV from the peak detector's buffers (``offset``). The op-amps' input pairs are now 80u/2u with 16u/4u loads in weak inversion, and the buffers' followers 64u/1u, which gives 1.96 mV over 30 samples.

Difference amplifier's common-mode loop
---------------------------------------

A bench that broke both amplifiers' loops at once showed the common-mode loop, where each amplifier is a unity follower because no current flows in the gain resistor, at 45 degrees (tt) and 34 degrees (fast_hot) (``stability_diffamp``). The mirror load's pole sat near the crossover, and the output pole was low against the 2 pF pin. The mirror load is now 8u/2u, the output driver 30u/1u and the output sink 24 uA, which gives 71.0 degrees at tt and 60.6 degrees at fast_hot. A larger zero resistor gave 69.9 degrees at fast_hot but raised the slow_cold change over VALID to 0.49 mV, and was not kept.

Difference amplifier's stability bench at slow_cold
---------------------------------------------------

At slow_cold the stability bench's operating point fails, and ngspice's transient fallback leaves the bench's bias copies off, so no loop crosses 0 dB and the row reads no value. It fails the same way with the bias block of the second cut, with the copies cut from eight to four, with the unused bias lines held at 0.3 V, and with a longer transient operating point. The cause is not found, and the row is open at slow_cold.

Extracted preamplifier too slow for the channel benches
-------------------------------------------------------

With the preamplifier's Magic extraction in every channel bench, the event bench took 14.5 min of CPU at tt against 2.7 min on the schematic, in a loaded run. Magic extracts each gate stripe as its own transistor, 524 PSP instances against 37 in the schematic, the VWEAK replica alone 400 of them. ``layout/merge_parallel.py`` now merges the fingers that share gate, bulk, length, finger width and both diffusion nets into one device of ng fingers with summed junctions, and ``make extract`` gives that netlist to ``signoff/channel.toml`` as the preamplifier's own extraction. The capacitors and resistor segments stay as Magic extracted them. The merged netlist gives a charge gain of 19.240 and 19.316 mV/fC at 0.5 and 1.5 pF at tt against 19.262 and 19.341 from Magic's flat netlist, and 18.271 and 18.218 at fast_hot against 18.290 and 18.237, at most 0.11 % apart, and takes 0.6 against 1.8 min of CPU at tt (``preamp_cdet`` through ``signoff/channel.toml`` and ``signoff/preamp.toml``, idle machine).

Analog clock setting the channel's time step
--------------------------------------------

The sequencer's clock was an analog pulse with 2 ns edges behind 1 kohm and 50 fF, converted by an adc_bridge for d_cosim. Its edges held every channel transient to sub-nanosecond steps twice per clock period, though no analog block sees CLK. A 20 MHz ``d_osc`` now drives the sequencer directly, with its edges where the analog clock crossed half the supply. The event bench at tt took 1.4 min of CPU against 5.7 min and held the same levels within 0.06 mV (extracted preamplifier, idle machine). The 20 MHz supply square of the ripple bench still sets its own step there.

Supply reaching the preamplifier through its wiring
---------------------------------------------------

With the extracted preamplifier in the channel, ``psrr`` at tt read 369 e- against 239 e- on the schematic. The devices were not the cause: the extraction without its wiring capacitors reads 252 e-, below the schematic, whose devices carry the kit's estimated overlap capacitance. Removing the wiring capacitors of one group of nets at a time, in plain ngspice on the bench's netlist, pointed at three couplings. The mirror's gate line db, which moves 1.1 times as much as VDD, ran beside ``first`` in the load channel (8.7 fF) and beside vcn in the cascode channel (19.6 fF). The NMOS bias line vbn ran beside vbp in the spine, sorted by name (25 fF). IN took 0.72 fF from nets that follow VDD (VDD, gp, vbp, vbpd, vcp and db), mostly where its three tracks cross the spine's columns. ``first`` now has VSS columns on both sides, and the bias lines are grouped in the spine and in every channel, the PMOS ones and the mirror nodes beside VDD and the NMOS ones beside VSS, with a VSS track across the spine between the groups where no supply track separates them. ``psrr`` at tt reads 317 e- (extracted preamplifier, ``signoff sim signoff/channel.toml psrr --corner tt``).

Moving IN's column to the right end of the spine, so that its tracks cross no supply-following column, gave 288 e-. With that layout Magic's flat netlist stalled in ``preamp_cdet`` at fast_hot, in the second transient, for more than 18 min of CPU against 1.8 min before (twice, with two shield variants), while the merged netlist ran in 0.6 min. The cause was not found, so IN stays at the left of the spine. The remaining transfer is mostly the tail node, which follows the supply through the PMOS current sources and reaches IN through the input devices' own gate-source coupling, and is a matter of the circuit.

Loop benches without an operating point at slow_cold
----------------------------------------------------

``stability_shaper`` and ``stability_diffamp`` held four and eight copies of their circuits, each with its own bias block, and at slow_cold the DC operating point failed. ngspice then fell back on a 10 us transient, which cannot settle the bias block's filters of 100 to 300 us, so the shaper's run was void and the difference amplifier's bias copies stayed off. Each bench now holds one copy with both loops broken by 0 V sources, and successive AC runs switch the voltage and the current injection on in turn, which is the same Middlebrook measurement. The phase margins at slow_cold read 67.3 and 79.5 degrees, and tt and fast_hot are as before (``stability_shaper``, ``stability_diffamp``, extracted preamplifier).

Follower input low-pass too slow for the short range
----------------------------------------------------

gain_500ns read 162.2 mV/fC at slow_cold with the extracted preamplifier, and inl_500ns 2.95 % FS. The follower's input low-pass of three equal 40 kohm and 1 pF sections has its slowest pole at 5 RC, about 0.3 us at slow_cold, so at the hold the follower's input lagged the shaper output by about 9 % of the step, and at the freeze it was still recovering from the previous reset. A ladder model fed with the simulated shaper output reproduced the errors of -2.1 to +4.8 mV per event. The sections are now tapered by four in impedance (10 kohm and 4 pF, 40 kohm and 1 pF, 160 kohm and 0.25 pF), which puts the slowest pole at 86 ns and keeps a rejection of about 140 at 20 MHz against 158. linearity_500ns reads 175.6, 202.2 and 218.6 mV/fC at slow_cold, tt and fast_hot. The ladder change took inl_2us at slow_cold from 1.12 to 1.27 % FS.

A wider mirror load and a shorter output driver in the difference amplifier, which would keep its input pair saturated at full scale at slow_cold (its ratio falls from 2.33 to 2.22 at 1.33 fC there), gave 185.2 mV/fC at slow_cold and an inl_2us of 0.23 % FS there, but the linearity_2us run at fast_hot then exceeded signoff's 30 min limit with the analog clock, and the change was withdrawn at first. With the digital clock the same run finishes in 2.7 min of CPU, so the change is in (linearity_500ns at slow_cold 185.2 mV/fC and 0.58 % FS, against 178.0 and 0.95 without it, extracted preamplifier).

Preamplifier output creeping after each release
-----------------------------------------------

inl_2us at fast_hot (1.69 % FS), rearm_residual at fast_hot (1.71 % FS), inl_500ns at tt (1.35 % FS), release_step and arrival_spread share one cause, found from the waveforms of the extracted preamplifier. After each release the preamplifier output sits 1.8 to 3.3 mV off VREF and moves 0.3 to 0.6 mV/us while it relaxes through the feedback gate in weak inversion, over about 30 us. Between the freeze and the hold each event loses a different share of that move, which depends on the time since the last release and on the event before. The shaper, the follower and the difference amplifier pass the preamplifier output on with a steady ratio of 10.1 to 10.4.

At fast_hot, about 3.5 mV of the release step came from the gate ramp current, which reaches x through the wiring and the gate NMOS and is left on Cf across the 1.4 Mohm series resistor when the gate shuts, and the 21.5 pA of input gate current moved the output by 0.43 mV/us. The gate NMOS is now 0.15 um wide (the replica's fingers with it), x runs at the foot of its channel away from the gate lines (gn to x fell from 1.69 to 0.41 fF), and an NMOS of 9 um2 with its gate on IN returned the input pair's gate current by its own tunnelling. release_step read 1.69 mV at fast_hot and 1.15 mV at tt (``arrival``, extracted preamplifier), against 3.68 and 2.08 mV before. arrival_spread became worse, 228 e- at fast_hot and 90 e- at tt against 136 and 59, because the gate current had partly cancelled the relaxation's slope at the first arrival. The review of this change (``doc/design_review.rst``, findings 38 to 44) showed that the return device took more current than the input device at fast_hot, so the net current at IN changed sign, and that the release step's gain came mostly from the narrower gate NMOS and the routing. The return device is removed and the rest is kept: release_step reads 0.85 mV at tt and 1.25 mV at fast_hot, and arrival_spread 27.9 e- at tt and 155 e- at fast_hot (``arrival``, extracted preamplifier). A second attempt with an input pair of twice the area and a larger return device gave 261 e- at fast_hot and 49.6 e- at slow_cold, lost the operating point of ``preamp_cdet`` at slow_cold and moved the planted layout fault's context, and was withdrawn. The row needs the baseline slope at every arrival equal within about 0.05 mV/us, that is a net current at IN constant within about 2.5 pA.

Magic's flat netlist stalling in ngspice
----------------------------------------

After the gate-current return and the new track order were merged, ``preamp_cdet`` on Magic's flat netlist ran for more than 7 min of CPU at tt without finishing, against 1.8 min before, as the variant with IN at the right of the spine had done at fast_hot. The merged netlist of the same layout finishes in about 0.6 min at every corner. The flat netlist differs from the merged one only in carrying each finger as its own device, so the stall is numerical and not a behaviour of the circuit. ``signoff/preamp.toml`` therefore signs off on the merged netlist too (its ``extracted`` key), which signoff accepts only when it matches the schematic and holds at least half of Magic's wiring capacitance. The SIGNOFF PASS of ``signoff run signoff/preamp.toml`` on the merged layout took 44 s.

VREF filter not charged when the bypass opens
---------------------------------------------

vref_release read 49.7 mV at slow_cold. The VREFB buffer sourced only 1 uA into both 15 pF filters, so VREFB itself was still 58 mV low (0.338 V against 0.396 V) when BYPASS opened, and the weak bypass (a 0.3 um switch and 60 kohm) lagged the filter by another 50 mV. The VREFB buffer's output stage now carries 4 uA, its nulling resistor is shorter, and the bypass switch is 2 um wide behind about 18 kohm. The filter's resistor and capacitor are unchanged, so its supply rejection is kept. vref_release reads 0.334, 0.124 and 0.377 mV at tt, slow_cold and fast_hot (``powerup``, extracted preamplifier). The VX buffer keeps its 1 uA stage, so VX stays where it was.

Bias loop margin at the cold crossing
-------------------------------------

stability_bias read 53.6 degrees at slow_cold_1v32. Above the nulling zero the buffer's gain flattened at about gm1 Rz, which with 95 kohm stayed 2 dB above unity up to 40 MHz. The shorter nulling resistor gives 85.9, 96.5 and 74.8 degrees at tt, slow_cold and fast_hot, and 97.6 and 73.8 degrees at slow_cold_1v32 and fast_hot_1v08 (``stability_bias``).

No level after power-up
-----------------------

function_powerup reads about zero at every corner. The sequencer, BYPASS and VREF behave as designed, and the first event is meant to be aborted by the bench's second RST_N pulse. The cause is the preamplifier's own bias lines, filtered inside the preamplifier with no power-up bypass: the sink gate line has 1.85 Mohm into about 25 pF, most of it the sinks' gates, and the tail gate line 1.85 Mohm into about 13 pF. In a deck of the bias block and the extracted preamplifier with reset held, the preamplifier output comes within 2 mV of its final level only 112, 167 and 197 us after the ramp at tt, slow_cold and fast_hot, while the bench's second hit comes at 38.5 us. With RST_N released at 190 us the same sequence gives 196.4 mV/fC at tt, so the rest of the channel works. Two switches driven by BYPASS across the two gate-line resistors, tried in a copy of the extracted preamplifier, settled it by 21, 30 and 14 us. That needs a BYPASS port on the preamplifier and a layout change, and at slow_cold possibly a longer power-up count in the sequencer, and is not built yet. Holding RST_N for 250 us in the bench would pass the row but hide the delay, so the bench stays as it is.

The switches are now built. BYPASS reaches the preamplifier, and an NMOS of 0.5 um across the sink line's resistor and a PMOS of 2 um across the tail line's resistor short them while it is high (about 6 and 20 kohm on at slow_cold). function_powerup reads 202.4, 187.5 and 215.6 mV/fC at tt, slow_cold and fast_hot (``powerup``, extracted preamplifier on e53c76d), vref_release 0.41, 0.062 and 0.42 mV, and the switches kick the lines by under 0.13 mV at their release. The sequencer's power-up count is unchanged, because at slow_cold the lines follow IBIAS from 30 us on and the bias block's own start-up is what limits the settling there.

Each line's resistor carries the gate leakage of the sources on its line (0.46 mV of drop on the sink line and 0.53 mV on the tail line at tt), and the bypass shorts it. After BYPASS falls the drop builds up again over 24 to 46 us, so the early events of ``arrival`` read 0.5 to 0.6 mV high and arrival_spread at tt rose from 27.6 to 43.6 e- (one switch at a time: 6.3 e- with the sink line's alone, 44.2 with the tail line's alone). At fast_hot it fell from 154.9 to 112.3 e-. A power-up count of 50 to 100 us would let the drop build up before the first READY.

Extraction refused its own stale netlist
----------------------------------------

Once ``signoff/preamp.toml`` named the merged netlist as its extraction, ``signoff extract`` on that configuration compared the old merged file with the new layout and stopped, and without the file it wrote nothing. ``make extract`` now runs the layout match through ``layout/extract.toml``, which names the layout and the schematic only, so Magic's netlist is always written afresh before it is merged.

Operating point lost on the 2 us range at slow_cold
---------------------------------------------------

In the signoff run of 2026-12-23 on ad63a51, linearity_2us and ripple at slow_cold held no level (0.0002 mV/fC). Their DC operating point failed through gmin and source stepping, and ngspice's transient fallback left the preamplifier's filtered bias lines far from their levels, so the channel was still off during the events. Reverting any one of the merged changes (the difference amplifier's load, the bias buffers, the preamplifier's gate) let linearity_2us converge, but moved the failure to cdet at slow_cold, and more gmin or source steps or a larger iteration limit did not help. A shunt of 10 Tohm from every node to ground (``rshunt=1e13`` in ``signoff/channel.toml``) lets linearity_2us, cdet and ripple converge at slow_cold. It draws 35 fA from IN, against 0.5 pA of leakage in the leakage bench and 2 to 22 pA of gate current. With it, linearity_2us at slow_cold reads 186.6 mV/fC and 0.15 % FS.

Baseline slope after each release
---------------------------------

The waveforms of ``arrival`` and ``rearm`` at fast_hot (extracted preamplifier, plain ngspice on the decks of ``signoff sim`` on 1da14f6) show the mechanism behind arrival_spread, rearm_residual and inl_2us there. Each release leaves the preamplifier output about 1 mV above IN. The input device's gate current then charges Cf while the feedback gate carries little of it, so the output falls at 0.45 to 0.55 mV/us, and the slope eases by about 0.035 mV/us for every millivolt that the output falls, towards an equilibrium about 14 mV below IN that is still not reached 54 us after the release. The gate's small-signal time constant with Cf is therefore about 28 us there. Between freeze and hold (3.15 us on the 2 us range) the chain carries the slope to OUT with a gain of about 10, so a slope 0.1 mV/us apart moves the held level by about 3 mV, or 100 e-.

In ``arrival`` the three charges come 4.7, 14.5 and 54.5 us after their releases and hold 124.4, 123.3 and 128.3 mV. In ``rearm`` the small hit comes 4.6 us after the large event's release, where the output falls at 0.53 mV/us, while its reference run has no first event and the hit comes 16 us after the power-up release, at 0.44 mV/us. The held levels differ by 3.0 mV.

A third attempt changed I0 alone, with the VWEAK replica at 1200 and 133 fingers in copies of the extracted netlist, so I0 one third and three times as large:

.. list-table::
   :header-rows: 1

   * - Replica fingers
     - arrival_spread (e-)
     - rearm_residual (% FS)
     - inl_2us (% FS)
     - gain_2us (mV/fC)
   * - 1200
     - 278
     - 0.89
     - 1.76
     - 216.5
   * - 400 (as built)
     - 155
     - 2.08
     - 1.58
     - 210.6
   * - 133
     - 274
     - 3.76
     - 1.21
     - 193.8

All at fast_hot, ``arrival``, ``rearm`` and ``linearity_2us`` decks with the replica edited. The three rows pull I0 in opposite directions, and none is met at either end, so the replica stays at 400 fingers.

The held level moves with the slope at the arrival, which is the net current at IN over Cf. Holding every arrival from 0.2 to 50 us after READY within 50 e- (1.6 mV at OUT) needs the slopes within about 0.05 mV/us, that is the net current at IN constant within about 2.5 pA. Either the gate must reach its equilibrium before READY, which needs a gate time constant near 1.5 us against the 63 us that the feedback needs to keep its decay out of the gain (20 times the 3.15 us from freeze to hold), or the current must be small or cancelled. The 5 um2 input device draws about 18 to 24 pA at fast_hot, and a tenth of that would take an input device of about 0.5 um2, whose 1/f noise would double an ENC that already misses its limit (enc_2us 297 e- at tt and 384 at fast_hot against 250). A return device of the other type did not track (design review findings 38 and 39). A fourth attempt let READY come later: with the 2 us range's recover count at 600 cycles (30 us) in a scratch build of the sequencer, and the arrival bench's hits moved with their READY edges, arrival_spread read 193 e- at fast_hot (held 125.0, 126.5 and 131.2 mV), because the output still moves 80 us after the release, and the dead time grew to 34 us per event. With this input device and gate the three rows are out of reach, and they stay open with their best figures. A replica of the input device at the same bias, whose gate current is mirrored out of IN, would cancel the current with the input device's own spread. It is not built. Part of the drift in those runs was not the gate current: on 1da14f6 IN itself fell 1.1 mV over the 97 us of ``arrival`` at fast_hot while the preamplifier's unbypassed bias lines settled from power-up, and an IN moving at 8 to 17 uV/us moves the output by Cdet/Cf, 20 times as fast. With the power-up bypass (e53c76d) arrival_spread at fast_hot reads 112.3 e- and inl_2us 1.53 % FS.

Shaper loop bench loaded by a lumped capacitor
----------------------------------------------

After the follower's input low-pass was tapered, ``stability_shaper`` still loaded the second biquad with 2 pF, which read 79.8 and 71.7 degrees for that loop on the two ranges at tt, 72.8 and 67.3 at slow_cold and 76.7 and 66.2 at fast_hot (CI run on 4ae2752). The bench now loads it with the peak detector itself, armed, whose first section is 10 kohm into 4 pF, and the same loop reads 127.4 and 123.5 degrees at tt, 102.5 and 99.5 at slow_cold and 119.3 and 113.1 at fast_hot (``signoff sim signoff/channel.toml stability_shaper``, each corner). The worst loop at each corner is now the first biquad's, 91.9, 99.3 and 86.9 degrees, unchanged.

Shaper passing the supply in band
---------------------------------

psrr_band rose from 317 to 447 e- at tt between 66661f2 and 4ae2752. Reverting one block's file at a time to 66661f2 (``psrr``, tt, extracted preamplifier) showed the step in the peak detector alone (319 e- with its old file): the tapered input low-pass passes 0.80 of the shaper output at 1 MHz where the three equal sections passed 0.57, and 1 MHz is inside the 0.5 us range's band. The taper was kept, because a slower ladder brings back the settling error at slow_cold that it removed. A deck with every block's VDD pin on its own source showed what reaches the follower at 1 MHz (uV for 10 mV of ripple at tt): the preamplifier 2104, the two shaper OTAs 417 and 502, the shaper's switches and inverters 187, the peak detector's own supply 169, the gain stage 102 and the bias block 92. The Miller capacitor of each shaper OTA tied the PMOS driver's gate to OUT above the dominant pole, so the driver's source-gate voltage took the ripple.

Each OTA's input devices are now split into two halves, and its 0.8 pF compensation capacitor returns to the node between them on the non-inverting side, fed by a 6 uA sink under each half, so the driver's gate follows VDD through the load mirror. The range inverters run from a 400 kohm and 4 pF filter. The OTAs then pass 92 and 117 uV and the switches 75 uV, and psrr_band reads 328, 351 and 369 e- at tt, slow_cold and fast_hot against 447, 448 and 438 (``psrr``, extracted preamplifier, on 4a6384b). Nine earlier variants of the split (zero resistors, other sink currents and capacitors, a narrower driver) lost margin or moved the OTA's output level at slow_cold. The power rose from 0.339 to 0.364 mW at tt. ``stability_shaper`` with the armed peak detector as its load reads 98.0 to 104.5, 99.2 to 103.7 and 95.5 to 103.6 degrees at tt, slow_cold and fast_hot.

The preamplifier's own supply path is now what sets the figure: by itself it gives about 299 e- at 1 MHz and about 292 e- at 100 kHz at tt, so the back end can't bring the row to 200. A split of the extracted preamplifier's own VDD connections, each on its own AC source in a copy of the ``psrr`` deck (tt, 0.5 us range, everything else on a quiet supply), gives at 1 MHz 285 e- from the two mirror sources together, 168 e- from the tail line (the tail, the output source, XMB3, XCP and their wiring), 68 e- from vcp and 44 e- from IN's wiring and the gate PMOS's well, and 300 e- in all. Each mirror source alone gives about 19,000 e-, so the 285 e- is what is left of a pair that cancels. The first guess, the current that the diode node db's capacitance to fixed nodes draws at 1 MHz in the diode side only, did not hold: a capacitor of 30 or 100 fF from db to VDD or to VSS, tried in the same copy, raised the total to between 337 and 658 e-, so the balance is set by more than that node, and it is not analysed further.

Operating point without the 10 Tohm shunt
-----------------------------------------

With the preamplifier's power-up bypass in, linearity_2us and cdet at slow_cold converge without ``rshunt`` (186.6 mV/fC and 0.157 % FS, 0.53 %), but the noise bench's operating point then fails at slow_cold ("timestep too small" in the transient fallback), so the shunt stays (every channel bench at slow_cold in a scratch worktree of e53c76d without it).

Preamplifier loop bench on the schematic core
---------------------------------------------

``stability_preamp`` breaks the loop between the core's output and the feedback network, so it instantiates the preamplifier's schematic subcircuits with estimated wire loads, and signoff can't put the extraction in their place. A scratch copy of the merged extraction with the output devices' drains and the Miller capacitor moved to a node of their own, driven through the bench's injection sources, gives the margins of the drawn preamplifier (measuring mode at 0.5 and 1.5 pF, then reset mode at 0.5 and 1.5 pF, degrees):

.. list-table::
   :header-rows: 1

   * - Case
     - Extracted preamplifier
     - Schematic core (the bench)
   * - tt
     - 85.4, 97.0, 82.5, 79.0
     - 86.2, 92.1, 81.1, 72.9
   * - slow_cold
     - 88.6, 104.7, 83.7, 94.3
     - 75.6, 100.1, 78.1, 86.9
   * - fast_hot
     - 77.9, 92.2, 70.7, 65.9
     - 77.8, 86.6, 68.1, 60.8
   * - fast_hot_1v08
     - 77.3, 89.5, 68.0, 60.6
     - 77.5, 83.7, 66.1, 56.2

(plain ngspice on the decks of ``signoff sim`` on d955477.) The drawn preamplifier has more margin than the schematic with its estimated loads in every reset-mode case, and meets 60 degrees at fast_hot_1v08, where the bench on the schematic misses. The bench itself still runs on the schematic core, because a loop break inside the extraction would need a separate pin for the core's output in the layout.

Shaper compressing at full scale at 1.08 V
------------------------------------------

At the slow_fast_passives crossing (ss, 1.08 V, -20 C, passives bcs) linearity read 1.575 % FS on the 0.5 us range and 1.431 % FS on the 2 us range, and the 1.33 fC event alone read 211.7 mV/fC against 220 to 223 for the others (``linearity_500ns`` and ``linearity_2us`` through ``crossings/crossings.toml`` on 936c738, extracted preamplifier). The shaper rested at 0.775 V in operation and 1.33 fC took it to 0.909 V. A DC sweep of the shaper alone with 2 uA into IBIAS gives an incremental gain of 0.996 at 0.80 V, 0.974 at 0.88 V and 0.937 at 0.90 V at ss, 1.08 V, -20 C, and the gain falls 0.5 % below its mid-range value at 0.845 V there, at 0.805 V at ss and 60 C, and at 0.815 V at ff and 60 C. At the top, the drain half of the OTA's input pair leaves saturation, because its drain sits one PMOS source-gate voltage under VDD (85 mV across it at 0.90 V).

Three attempts, each through the linearity benches at the crossing on an uncommitted state of the change (extracted preamplifier, the other blocks from their schematics):

1. The peak detector's follower and its replica in the bias block at W/L 5 in place of 1.25, so that the follower's gate-source voltage and with it VSHAPE fall by about 0.1 V. The INL read 0.665 and 0.695 % FS, but 1.33 fC still read 1.7 % low, and the gain rose by about 3 %, because the follower in moderate inversion passes 0.99 of the step in place of about 0.97.
2. W/L 10. The shaper and the follower were then linear within 0.5 % over the five charges, but 1.33 fC read 2.7 % low at OUT. The difference amplifier's input pair now limited, with HELD at 0.848 V at full scale, where its input devices have about 0.1 V across them already at 0.80 V. A DC sweep of the difference amplifier at the crossing shows its gain 3.4 % down with HELD at 0.82 V. gain_500ns read 231.5 mV/fC at fast_cold against at most 230.
3. W/L 10, the replica's source resistor cut from 47.5 to 40 um, which lowers the follower source and every held level by about 30 mV at the slow corners and by less at the fast ones, and the difference amplifier's ratio cut from 2.35 to 2.26 for the follower's higher gain. The rows are met at every corner and crossing (tables in ``doc/crossings.rst`` and the README).

The follower is 10 um by 1 um in ten fingers, and its replica one finger of 1 um by 1 um. At 20 um by 2 um psrr_band read 351.6 e- at tt against 340.2 (``psrr``, uncommitted states, extracted preamplifier), because the wider drain passes more of the follower's supply into its gate. A VX buffer at 2 uA in place of 1 uA, which made VX stiffer against the gain stage's divider current during an event, raised arrival_spread at fast_hot from 134.6 to 141.2 e- (``arrival``, uncommitted state, extracted preamplifier) and was left out.

The shaper now rests 0.45 to 0.60 V over the corners and crossings (``doc/levels.rst``), and its OTAs' floor is 0.35 to 0.49 V. The bank switches conduct less at that level: at ss, 1.08 V and -20 C the NMOS and PMOS together read 6.5 kohm at 0.45 V and 32 kohm at 0.55 V. This lengthens the 0.5 us range's time constants by up to about 20 %, but the held level is the settled step, and the 0.5 us range's gain and INL are met there.

Armed operating point lost at slow, cold corners
------------------------------------------------

The crossing runs above also showed ``linearity_2us`` at slow_cold_1v32 with no level (0.0013 mV/fC on 936c738). Its DC operating point failed through gmin and source stepping, and ngspice's transient fallback, 10 us long, left the 10 Mohm and 10 pF mirror gate lines far from their levels, so the channel was off. Every channel operating point needs gmin stepping, because the bias block alone fails a plain Newton solve from zero, and the outcome of the stepping is erratic at ss and -20 C: the bias block alone at slow_cold failed with a gmin factor of 2 and converged with 1.5, 2.5, 3 and 10. With the preamplifier armed, so that IN is held only by the gate in weak inversion, op-only copies of 13 channel benches at six corners, on an intermediate state of the change above, failed in 6 of 78 runs with the default factor of 10 and in 7 of 78 with 3. A nodeset on the beta multiplier, a nodeset on IN, more iterations, KLU and a larger pivot tolerance each mended some runs and broke others.

While RST_N is low the sequencer drives RESET, CLEAR and BYPASS high, but d_cosim holds its outputs low for the first two clock edges. The harness now holds the three high for the first 150 ns and sets the gmin factor to 1.5. In op-only copies of 13 channel benches at the three corners and six crossings, and of ``offset`` in 30 mismatch samples, none of the 147 operating points failed on 83038de. The noise and levels benches, which need the armed operating point, solve once with the hold and again without it, and the psrr bench then used the same gmin factor. All three fail the run when IN is not within 5 mV of VREF. With the extra operating points ahead of it, the noise analysis's spectral plot was no longer named noise1, and the bench's ``setplot noise1`` stopped the run, so the bench now selects the plot before the integrated noise. The armed solve still fails in 2 of the 18 noise and levels copies (noise at slow_cold_1v32 and slow_fast_passives). None of these runs is part of CI or of ``make crossings``.

The reset-state start also moves the first events after power-up. On the circuits of 936c738 with the new harness (extracted preamplifier), inl_500ns reads 0.277, 0.311 and 0.178 % FS at tt, fast_hot and fast_cold against 0.728, 0.241 and 0.512, inl_2us 0.457, 1.566 and 0.898 % FS against 0.357, 1.533 and 0.864, and arrival_spread at fast_hot 120.1 e- against 112 in the CI run of 29449cb. The 2 us range's residuals now fall monotonically from the first event to the last, the slope of the preamplifier output after release described under "Baseline slope after each release". The circuit change of the section above then moves arrival_spread at fast_hot to 134.6 e-.

psrr's armed operating point lost with the kit's capacitor
----------------------------------------------------------

With the level loop's capacitor in the bias block a cap_cmim, the psrr bench's solve for the 0.5 us range at slow_cold fell onto ngspice's transient fallback, which left the mirror gate lines near VDD and VREF at 7 mV, and the run failed its check. Two faults of the bench showed behind it. A solve depends on the state that earlier analyses left: at slow_cold_1v32 an ``op`` converged and the AC analysis's own solve, with the same options, fell back, so the check passed on one operating point and the transfers came from another (503.9 e- at 10 kHz, 3.7 e- at 1 MHz on the 0.5 us range). And a fallback run from zero for 5 ms, tried as a fix and left out, settled VREF and the bias lines but left the preamplifier's output 120 mV above VREF with IN at VREF, which a check on IN alone passes.

The bench now resets the circuit before each solve and before the AC analysis, tries gmin factors of 1.5, 3 and 2.5 in turn, and also checks the preamplifier's output (within 50 mV of VREF; armed, it sits 2.4 to 10.7 mV below at tt, slow_cold and fast_hot). Its transfers at tt, slow_cold and fast_hot match the previous bench's on the ideal capacitor within 0.01 e-, and slow_cold_1v32 reads 249.8 e- (``psrr``, extracted preamplifier, uncommitted state of this change). The noise bench checks its armed solve the same way before its noise analysis solves again, and is unchanged; in the CI run on ed1725c signoff, which notes a transient fallback in any bench's log, noted it in psrr alone.
