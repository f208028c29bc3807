# X-ray pixel channel

One pixel channel of an energy-resolving X-ray spectroscopy sensor in IHP SG13G2 at 1.2 V. A charge of 0.133 to 1.33 fC on the detector pad becomes a held level of 200 mV/fC between OUT and OUTREF, valid while VALID is high, and the channel re-arms itself. The charge-sensitive preamplifier is a two-stage amplifier, a folded cascode with a PMOS input pair followed by an NMOS common-source stage. Its feedback transmission gate across the 50 fF Cf sits in weak inversion between events, with its NMOS gate at VWEAK from a replica fed by IREF, is driven fully on to reset, and is released by a slow ramp. A level-shifting gain stage, a fourth-order Bessel-Butterworth shaper (0.5 or 2 us), a source-follower peak detector and a difference amplifier follow. The difference amplifier is two matched op-amps with a shared gain resistor, and amplifies the level held at the peak against the baseline frozen at the strobe by 2.26. A beta-multiplier bias block makes every current and level, and a SystemVerilog sequencer runs the event.

Each block is a hand-written SPICE subcircuit on the kit's sg13_lv devices, rhigh and cap_cmim. The preamplifier with its gate, drivers, VWEAK replica and Cf is drawn by `layout/preamp.py` with the kit's PCells, and every channel bench but the preamplifier's loop bench simulates its extracted netlist. The other blocks are simulated from their schematics.

```
             STROBE  CLK  RST_N  RANGE                    VALID  READY
                |     |     |      |                         ^      ^
             +--v-----v-----v------v-------------------------+------+--+
             |                 sequencer (rtl/sequencer.sv)            |
             +--+-----------------+------------+------------+----------+
  RESET, BYPASS |           RANGE |    FREEZE, HOLD, CLEAR  | BYPASS
                v                 v            v            |
  IN --+--> preamp --> gain --> shaper --> peakdet ==HELD==> diffamp ==> OUT
       |      ^ VREF    ^ VX                       ==BASE==>         ==> OUTREF
     1 pF     | VWEAK   |
             bias (beta multiplier, IREF mirror, filtered lines) <---- BYPASS
```

## Results

Figures of the whole channel from the CI run of 2026-12-24 (`bash .ci/run` with an empty HOME on a fresh clone of commit ed1725c, about 13 min wall, 80 CPU-min for the channel on 8 cores). The preamplifier is its extracted layout in every row (the merged netlist of `make extract`) except stability_preamp, whose bench breaks the loop inside the preamplifier and so simulates its schematic core with estimated wire loads; the same loop broken in a copy of the extraction gives more margin at every corner (`doc/failures.rst`). The other blocks are their schematics. Nothing comes from a model. Where a bench prints one value per case (loops, modes, ripple phases, events, frequencies), the range is given. The margin is the distance from the limit at the worst corner, in the row's unit, and negative where the row fails. The channel's verdict is SIGNOFF OPEN (20 of 32 rows met, every failing row in `signoff/pending`, fault caught), and preamp_cdet_gain_shift comes from `signoff run signoff/preamp.toml` in the same CI run (SIGNOFF PASS). One operating point in that run fell onto ngspice's transient fallback, the psrr bench's first solve of the 0.5 us range at slow_cold, which the bench rejected before it solved again (signoff notes the fallback). The model rows, the logic bench, the reset test and the flow are not built yet and are listed in `signoff/pending`.

| Row | Limit | tt | slow_cold | fast_hot | Margin at worst | Status |
| --- | --- | --- | --- | --- | --- | --- |
| gain_500ns (mV/fC) | 170 to 230 | 199 | 181 | 215 | 11.2 | met |
| gain_2us (mV/fC) | 170 to 230 | 195 | 183 | 207 | 12.8 | met |
| inl_500ns (% FS) | 1 | 0.258 | 0.305 | 0.303 | 0.695 | met |
| inl_2us (% FS) | 1 | 0.467 | 0.213 | 1.57 | -0.567 | fails at fast_hot |
| enc_2us (e- rms) | 250 | 294 | 232 | 375 | -125 | fails at tt and fast_hot |
| enc_2us_stretch (e- rms) | 200 | 294 | 232 | 375 | -175 | stretch missed |
| supply_ripple (e- peak) | 200 | 84.8 to 309 | 50.6 to 376 | 154 to 351 | -176 | fails at tt and slow_cold and fast_hot |
| leakage_gain_shift (%), at 60 C | 3 | 0.164 | 0.152 | 0.170 | 2.83 | met |
| cdet_gain_shift (%), 0.5 us range | 3 | 0.00728 | 0.263 | 0.0602 | 2.74 | met on the 0.5 us range; the 2 us range is not run by the cdet bench |
| offset_sigma (mV), 30 samples | 5 | 1.93 | | | 3.07 | met |
| power (mW) | 0.4 | 0.360 |  |  | 0.040 | met |
| function_typical (mV/fC) | 170 to 230 | 190 to 198 |  |  | 20.0 | met |
| function (mV/fC) | 170 to 230 | 190 to 198 | 181 to 183 | 185 to 207 | 11.4 | met |
| stability_preamp (deg) | at least 60 | 73.0 to 92.1 | 75.5 to 100 | 60.9 to 86.7 | 0.860 | met |
| stability_gain (deg) | at least 60 | 83.6 | 88.8 | 77.3 | 17.3 | met |
| stability_shaper (deg) | at least 60 | 98.8 to 106 | 100 to 105 | 96.5 to 105 | 36.5 | met |
| stability_diffamp (deg) | at least 60 | 84.2 to 97.5 | 89.4 to 105 | 75.4 to 91.3 | 15.4 | met |
| stability_bias (deg) | at least 60 | 85.9 to 95.1 | 96.5 to 107 | 74.8 to 85.7 | 14.8 | met |
| startup_bias (us), 10 us supply ramp | 20 | 3.04 to 8.4 | 7.47 to 16.5 | 0.670 to 3.57 | 3.54 | met for a supply ramp of 10 us or longer (the startup bench's ramp); with a 1 us ramp it fails at slow_cold, so hold RST_N low longer after a faster ramp |
| rearm_stretch (us) | 8 | 8.46 | 8.46 | 8.46 | -0.461 | stretch missed |
| function_powerup (mV/fC) | 170 to 230 | 199 | 183 | 212 | 12.8 | met |
| rearm_residual (% FS) | 0.5 | 0.109 | 0.382 | 1.65 | -1.15 | fails at fast_hot |
| strobe_window (mV/fC) | 170 to 230 | 198 to 199 | 183 to 184 | 206 to 207 | 12.5 | met |
| vref_release (mV) | 1 | 0.406 | 0.0651 | 0.418 | 0.582 | met |
| release_step (mV) | 2 | 0.782 to 0.850 | 0.765 to 0.841 | 1.06 to 1.27 | 0.734 | met |
| arrival_spread (e-) | 50 | 40.2 | 35.4 | 135 | -84.6 | fails at fast_hot |
| psrr_band (e-) | 200 | 10.6 to 328 | 6.00 to 345 | 12.5 to 360 | -160 | fails at tt and slow_cold and fast_hot |
| valid_flatness (mV) | 0.3 | 0.00164 to 0.0116 | 0.0483 to 0.121 | 0.0103 to 0.0194 | 0.179 | met |
| preamp_cdet_gain_shift (%) | 3 | 0.139 | 0.113 | 0.162 | 2.84 | met, `signoff/preamp.toml` |

enc_2us is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The noise bench weights the shaper's output noise by the difference of the freeze and hold samples, divides by the signal per charge between them, and lists every device's share grouped by block. offset_sigma comes from one fixed-seed draw of 30 mismatch samples, and any device with its own mismatch shifts every draw: the same seed gave 3.00 mV on 1bf06f8, before the bias block's level-loop capacitor became a cap_cmim (`signoff sim signoff/channel.toml offset`), so the row's figure carries the spread of a 30-sample estimate. The rows after rearm_stretch are the project's own, in `signoff/channel.toml`. The levels of every node and the saturation margins at the three corners and six crossings are in `doc/levels.rst`, and the crossings' rows in `doc/crossings.rst`.

The preamplifier is drawn (`layout/preamp.py`, 284.6 x 347.0 um, DRC clean, LVS matched, in `signoff run signoff/preamp.toml`). `make extract` runs the layout match with `signoff extract` and merges the parallel fingers of Magic's netlist (530 transistors) into multi-finger devices (43), each named after its type and nets, keeping every wiring capacitor (`layout/merge_parallel.py`). Both configurations simulate that netlist, so every channel figure above includes the drawn preamplifier's wiring. Magic's flat netlist gives the same charge gain within 0.11 % at tt and fast_hot, but takes three times the CPU, and with some wiring orders it stalled in ngspice (`doc/failures.rst`).

![Preamplifier layout](doc/preamp_layout.png)

## Getting started

You need the tools of this machine: `signoff`, ngspice 45 with its `vlnggen` script, Verilator, KLayout's Python module (`$PYTHON_EXE`), Magic and Netgen for the layout match that `signoff` runs, the IHP SG13G2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`), Python 3, make and a C++ compiler. `signoff` is the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Install what the project uses, build it from source and pass the tests (the measurement tests, then `signoff run` on every configuration in `signoff/`):

```
bash .ci/run
```

Run one event sequence through the whole channel at typical, which prints the held level of each valid event (`held_mv`) and its gain:

```
make event
```

`make test` is the test command that `.ci/run` calls. `make layout` draws the preamplifier into `build/gds/preamp.gds`. `make levels` rewrites `doc/levels.rst`, and `make crossings` runs each block's shortest bench and both linearity benches at the crossings and rewrites `doc/crossings.rst`. Neither is part of CI. While you work on one bench, run `signoff sim signoff/channel.toml BENCH --corner tt`.

## Ports

| Port | Direction | Level | Use |
| --- | --- | --- | --- |
| IN | analog in | VREF (0.347 V at tt, `make levels`, extracted preamplifier) | detector pad, 1 pF to ground, leakage up to 0.5 pA out of the pin |
| OUT, OUTREF | analog out | OUTREF + 200 mV/fC | the held level is V(OUT) - V(OUTREF), valid while VALID is high. Both pins move during an event, in opposite directions, around the buffered baseline |
| IREF | current in | 1 uA into the pin | sets VWEAK, the leakage capacity of the feedback gate |
| RANGE | logic in | 0: 0.5 us, 1: 2 us | static between events |
| STROBE | logic in | pulse of 20 ns or more | marks a hit, asynchronous to CLK |
| CLK | logic in | 20 MHz | sequencer clock |
| RST_N | logic in | active low | resets the sequencer and the preamplifier |
| VALID, READY | logic out | | held level valid, channel armed |
| VDD, VSS | supply | 1.2 V, 0 V | one supply, ripple is on VDD |

The rising edge of STROBE must come between 20 ns before and 30 ns after the start of the charge, because the edge freezes the baseline and a later edge puts part of the step into it. RST_N must stay low until 20 us after VDD first reaches 1.08 V, so that the bias has settled before the power-up count starts. That holds for a supply ramp of 10 us or longer (the startup bench's ramp); with a 1 us ramp, startup_bias fails at slow_cold, so hold RST_N low longer after a faster ramp (scratch copies of the startup bench on the bias block's schematic: after a 1 us ramp the bias lines settle 20.2 us after its end at slow_cold, 12.5 at tt and 7.8 at fast_hot, and after a 200 us ramp they are settled by its end at all three). After RST_N rises, the sequencer holds the preamplifier in reset, and the VREF filter and the preamplifier's and the bias block's filtered gate lines in bypass, for 40 clock cycles, then clears and recovers before READY. The bypassed lines' leakage drops then build up again for 18 to 70 us, so an event soon after READY reads high: 0.59 mV 13 us after BYPASS falls and 0.08 mV after 90 us at tt, 1.95 mV and 0.00 mV at fast_hot (the change in held level that the switches cause, from the arrival bench on e53c76d against 1da14f6, extracted preamplifier, design review finding 45). Wait about 90 us after RST_N rises before you take levels that must agree within 0.1 mV.

## Sequence

The rising STROBE edge sets the freeze latch at once while READY is high, and its synchronised copy starts the count. Counts are 50 ns clock cycles.

| State | 0.5 us | 2 us | Outputs | Then |
| --- | --- | --- | --- | --- |
| armed | | | READY | STROBE edge sets freeze |
| peak | 24 | 63 | freeze | hold |
| settle | 4 | 4 | freeze, hold, reset | valid |
| valid | 8 | 8 | freeze, hold, reset, VALID | clear |
| clear | 2 | 2 | reset, clear | recover |
| recover | 24 | 90 | | armed |

Every other STROBE edge toggles a flop clocked by STROBE itself, so a strobe of 20 ns between clock edges is never lost. Its synchronised copy is seen two to three cycles after the edge. A strobe seen during the peak count marks a pile-up: VALID stays low for that event, and the preamplifier reset that starts at hold removes the second charge, because it lasts 14 cycles (five reset time constants at slow_cold). A strobe seen in settle also marks a pile-up, since it may stem from a hit in the last cycles of the peak count. A strobe seen from settle to the end of recover forces a purge (12 cycles of preamplifier reset, then clear and recover) when recover ends, because too little of the reset is left after its charge. A strobe from the last cycles of recover that is only seen once the channel is armed drops READY and purges at once.

Dead time, from the STROBE edge to READY, counted in 50 ns cycles with two to three cycles of synchroniser latency:

| Case | 0.5 us | 2 us |
| --- | --- | --- |
| single event | 64 to 65 cycles (3.2 us) | 169 to 170 cycles (8.5 us) |
| pile-up seen in the peak count | as a single event | as a single event |
| strobe seen from settle to recover | plus 38 cycles (1.9 us) | plus 104 cycles (5.2 us) |

## Verification

Every bench is a plain ngspice deck in `benches/` that includes the shared harness (`benches/harness.sp`) and the whole channel (`circuits/channel.sp`), or one block with the transistor bias block. The harness has the 1 pF detector with its leakage and shot noise, trapezoidal charge pulses of 150 ns, the supply with its optional ripple, the logic pins through 1 kohm, IREF with 100 Mohm of output resistance and the sequencer through d_cosim and Verilator. Its operating point is the reset state, with RESET, CLEAR and BYPASS held high for the first 150 ns as the sequencer holds them while RST_N is low, and the benches that need the armed operating point (noise, psrr, levels) fail the run when IN is not at VREF. psrr also checks the preamplifier's output, and solves each range from a reset circuit with gmin factors of 1.5, 3 and 2.5 in turn. The scripts that compute a figure are in `benches/measure.py`, with tests in `tests/`. Besides the locked rows' benches, `arrival` prints the preamplifier's step at each reset release, the held level of 0.67 fC arriving 0.2, 10 and 50 us after READY with their spread, and the pedestal of a strobe with no charge. `psrr` is an AC run of the armed channel from VDD, which prints each block's transfer and the held shift in electrons at 10 kHz, 100 kHz, 1 MHz, 5 MHz and 20 MHz on both ranges. `preamp_cdet` runs the preamplifier alone with the transistor bias block, and is the row of `signoff/preamp.toml` on its extracted layout.

CPU time of each bench in the CI run above, summed over its corners and samples (each job runs one ngspice thread, timed from its files). The sequencer is clocked digitally in the benches, which made the channel transients about four times faster (`doc/failures.rst`):

| Bench | Runs | CPU (min) | Longest run (min) |
| --- | --- | --- | --- |
| ripple | 3 | 30.0 | 10.1 |
| offset | 30 | 9.5 | 0.5 |
| arrival | 3 | 8.3 | 2.9 |
| linearity_2us | 3 | 5.7 | 2.1 |
| event | 3 | 4.2 | 1.5 |
| rearm | 3 | 3.7 | 1.3 |
| powerup | 3 | 3.4 | 1.1 |
| linearity_500ns | 3 | 2.9 | 1.0 |
| leakage | 3 | 2.9 | 1.1 |
| noise | 3 | 2.5 | 1.1 |
| cdet | 3 | 1.9 | 0.7 |
| strobe_window | 3 | 1.2 | 0.4 |
| stability_shaper | 3 | 0.8 | 0.4 |
| psrr | 3 | 0.8 | 0.4 |
| stability_preamp | 3 | 0.6 | 0.3 |
| stability_diffamp | 3 | 0.5 | 0.2 |
| stability_gain | 3 | 0.4 | 0.3 |
| power | 1 | 0.2 | 0.2 |
| startup | 3 | 0.1 | 0.1 |
| stability_bias | 3 | 0.1 | 0.0 |
| total | 85 | 79.7 | |

The ripple bench takes the longest, 10.1 min at one corner. The arrival bench runs about 98 us of simulated time, and its longest run took 2.9 min. The planted fault (`tests/faults/gain_divider_to_output.patch`, the gain stage's divider wired to its output) reruns the event bench at tt and took 75 s. The preamplifier's configuration (DRC, LVS, preamp_cdet at three corners and the layout fault) takes under a minute.

## Files

| Path | Contents |
| --- | --- |
| `circuits/` | one block a file, and `channel.sp`, which joins them |
| `layout/` | the preamplifier's layout script and the script that plots it |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | harness, benches, measurements and the levels and crossings tables |
| `signoff/` | the sign-off configurations, the copies of the locked limits and the pending list |
| `crossings/` | the crossings' corners, outside the sign-off |
| `tests/` | measurement tests, their inputs in `tests/cases/` and the planted faults |
| `doc/` | design review, design failures, levels, crossings and the layout plot |
