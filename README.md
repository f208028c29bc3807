# X-ray pixel channel

One pixel channel of an energy-resolving X-ray spectroscopy sensor in IHP SG13G2 at 1.2 V. A charge of 0.133 to 1.33 fC on the detector pad becomes a held level of 200 mV/fC between OUT and OUTREF, valid while VALID is high, and the channel re-arms itself. The charge-sensitive preamplifier is a two-stage amplifier, a folded cascode with a PMOS input pair followed by an NMOS common-source stage. Its feedback transmission gate across the 50 fF Cf sits in weak inversion between events, with its NMOS gate at VWEAK from a replica fed by IREF, is driven fully on to reset, and is released by a slow ramp. A level-shifting gain stage, a fourth-order Bessel-Butterworth shaper (0.5 or 2 us), a source-follower peak detector and a difference amplifier follow. The difference amplifier is two matched op-amps with a shared gain resistor, and amplifies the level held at the peak against the baseline frozen at the strobe by 2.35. A beta-multiplier bias block makes every current and level, and a SystemVerilog sequencer runs the event.

Each block is a hand-written SPICE subcircuit on the kit's sg13_lv devices, rhigh and cap_cmim. The preamplifier with its gate, drivers, VWEAK replica and Cf is drawn by `layout/preamp.py` with the kit's PCells, and every channel bench simulates its extracted netlist. The other blocks are simulated from their schematics.

```
             STROBE  CLK  RST_N  RANGE                    VALID  READY
                |     |     |      |                         ^      ^
             +--v-----v-----v------v-------------------------+------+--+
             |                 sequencer (rtl/sequencer.sv)            |
             +--+-----------------+------------+------------+----------+
          RESET |           RANGE |    FREEZE, HOLD, CLEAR  | BYPASS
                v                 v            v            |
  IN --+--> preamp --> gain --> shaper --> peakdet ==HELD==> diffamp ==> OUT
       |      ^ VREF    ^ VX                       ==BASE==>         ==> OUTREF
     1 pF     | VWEAK   |
             bias (beta multiplier, IREF mirror, filtered lines) <---- BYPASS
```

## Results

Figures of the schematic netlists in `circuits/`, from `signoff run signoff/channel.toml` on 2026-12-22 (all rows, 8 jobs on 8 cores, 23.6 min wall). `bash .ci/run` on a fresh clone with an empty HOME gave the same figures and SIGNOFF OPEN in 24.5 min wall and 141 min CPU. Nothing here comes from an extracted layout or from a model. Where a bench prints one value per case (loops, modes, ripple phases, events), the range is given. The run's verdict is SIGNOFF OPEN, because every row that fails is listed in `signoff/pending`.

| Row | Limit | tt | slow_cold | fast_hot | Status |
| --- | --- | --- | --- | --- | --- |
| gain_500ns (mV/fC) | 170 to 230 | 194 | 164 | 210 | fails at slow_cold |
| gain_2us (mV/fC) | 170 to 230 | 195 | 173 | 211 | met |
| inl_500ns (% FS) | 1 | 0.14 | 0.98 | 0.24 | met |
| inl_2us (% FS) | 1 | 0.11 | 1.08 | 0.22 | fails at slow_cold |
| enc_2us (e- rms) | 250 (stretch 200) | 390 | 306 | 467 | fails |
| supply_ripple (e- peak) | 200 | 75 to 357 | 61 to 377 | 109 to 519 | fails, 9 of 18 events |
| leakage_gain_shift (%), at 60 C | 3 | 0.16 | 0.07 | 0.17 | met |
| cdet_gain_shift (%) | 3 | 6.49 | 4.57 | 6.85 | fails |
| offset_sigma (mV), 30 samples | 5 | 6.65 | | | fails |
| power (mW) | 0.4 | 0.32 | | | met |
| function_typical (mV/fC) | 170 to 230 | 178 to 186 | | | met |
| function (mV/fC) | 170 to 230 | 178 to 186 | 165 to 171 | 175 to 198 | fails at slow_cold |
| stability_preamp (deg) | 60 | 71 to 92 | 76 to 92 | 68 to 97 | met |
| stability_gain (deg) | 60 | 84 | 90 | 75 | met |
| stability_shaper (deg) | 60 | 71 to 95 | 67 to 101 | 66 to 91 | met |
| stability_diffamp (deg) | 60 | 75 to 80 | 82 to 87 | 65 to 77 | met |
| stability_bias (deg) | 60 | 93 to 112 | 73 to 120 | 87 to 88 | met |
| startup_bias (us after the ramp) | 20 | 0 | 0 | 0 | met |
| rearm_stretch (us) | 8 | 8.46 | 8.46 | 8.46 | stretch missed |
| function_powerup (mV/fC) | 170 to 230 | 191 | 164 | 203 | fails at slow_cold |
| rearm_residual (% FS) | 0.5 | 0.22 | 0.67 | 0.46 | fails at slow_cold |
| strobe_window (mV/fC) | 170 to 230 | 186 to 187 | 164 to 171 | 197 to 198 | fails at slow_cold |
| vref_release (mV) | 1 | 0.035 | 0.001 | 0.037 | met |

enc_2us is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The noise bench weights the shaper's output noise by the difference of the freeze and hold samples and divides by the signal per charge between them. The model rows, the logic bench, the reset test and the flow are not built yet. The last four rows are the project's own, in `signoff/channel.toml`. The startup bench reports 0 us because every bias line is within 5% of its final current before the 10 us supply ramp ends (7.3 to 7.6 us into the ramp at tt). The levels of every node at the three corners and four crossings are in `doc/levels.rst`.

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

`make test` is the test command that `.ci/run` calls. `make layout` draws the preamplifier into `build/gds/preamp.gds`. `make levels` rewrites `doc/levels.rst`, and `make crossings` runs each block's shortest bench at the crossings and rewrites `doc/crossings.rst`. Neither is part of CI. While you work on one bench, run `signoff sim signoff/channel.toml BENCH --corner tt`.

## Ports

| Port | Direction | Level | Use |
| --- | --- | --- | --- |
| IN | analog in | VREF (0.351 V at tt, levels bench, schematic) | detector pad, 1 pF to ground, leakage up to 0.5 pA out of the pin |
| OUT, OUTREF | analog out | OUTREF + 200 mV/fC | the held level is V(OUT) - V(OUTREF), valid while VALID is high. Both pins move during an event, in opposite directions, around the buffered baseline |
| IREF | current in | 1 uA into the pin | sets VWEAK, the leakage capacity of the feedback gate |
| RANGE | logic in | 0: 0.5 us, 1: 2 us | static between events |
| STROBE | logic in | pulse of 20 ns or more | marks a hit, asynchronous to CLK |
| CLK | logic in | 20 MHz | sequencer clock |
| RST_N | logic in | active low | resets the sequencer and the preamplifier |
| VALID, READY | logic out | | held level valid, channel armed |
| VDD, VSS | supply | 1.2 V, 0 V | one supply, ripple is on VDD |

The rising edge of STROBE must come between 20 ns before and 30 ns after the start of the charge, because the edge freezes the baseline and a later edge puts part of the step into it. RST_N must stay low until 20 us after VDD first reaches 1.08 V, so that the bias has settled before the power-up count starts. After RST_N rises, the sequencer holds the preamplifier in reset and the VREF filter in bypass for 40 clock cycles, then clears and recovers before READY.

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

Every bench is a plain ngspice deck in `benches/` that includes the shared harness (`benches/harness.sp`) and the whole channel (`circuits/channel.sp`), or one block with the transistor bias block. The harness has the 1 pF detector with its leakage and shot noise, trapezoidal charge pulses of 150 ns, the supply with its optional ripple, the logic pins through 1 kohm, IREF with 100 Mohm of output resistance and the sequencer through d_cosim and Verilator. The scripts that compute a figure are in `benches/measure.py`, with tests in `tests/`.

CPU time of each bench in the run above, summed over its corners and samples (each job runs one ngspice thread, timed from its files):

| Bench | Runs | CPU (min) | Longest run (min) |
| --- | --- | --- | --- |
| ripple | 3 | 53.7 | 19.7 |
| offset | 30 | 19.0 | 1.0 |
| linearity_2us | 3 | 12.3 | 4.2 |
| rearm | 3 | 9.7 | 3.3 |
| event | 3 | 8.5 | 2.9 |
| powerup | 3 | 8.5 | 3.0 |
| leakage | 3 | 6.5 | 2.4 |
| linearity_500ns | 3 | 5.5 | 1.9 |
| cdet | 3 | 3.9 | 1.4 |
| noise | 3 | 3.4 | 1.2 |
| strobe_window | 3 | 2.6 | 0.9 |
| stability benches and startup | 18 | 1.5 | 0.2 |
| power | 1 | 0.4 | 0.4 |
| total | 79 | 135.4 | |

The planted fault (`tests/faults/double_feedback_cap.patch`, a second 50 fF Cf in the preamplifier) reruns the event bench at tt and took 164 s. The ripple bench at slow_cold sets the wall time of a run.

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
