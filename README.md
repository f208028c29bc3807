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

Figures of the whole channel from `signoff run signoff/channel.toml` on 2026-12-22 on the circuits of commit 9b14b39 (6 jobs, 44 min wall), every block simulated from its schematic, the preamplifier too (see below). The preamplifier's own row comes from its extracted layout, in `signoff run signoff/preamp.toml` (SIGNOFF PASS). Nothing comes from a model. Where a bench prints one value per case (loops, modes, ripple phases, events, frequencies), the range is given. The margin is the distance from the limit at the worst corner, in the row's unit, and negative where the row fails. The run's verdict with `signoff/pending` as committed is SIGNOFF OPEN.

| Row | Limit | tt | slow_cold | fast_hot | Margin at worst | Status |
| --- | --- | --- | --- | --- | --- | --- |
| gain_500ns (mV/fC) | 170 to 230 | 204 | 166 | 225 | -3.7 | fails at slow_cold |
| gain_2us (mV/fC) | 170 to 230 | 204 | 178 | 217 | 8.4 | met |
| inl_500ns (% FS) | 1 | 0.75 | 0.58 | 0.27 | 0.25 | met |
| inl_2us (% FS) | 1 | 0.38 | 0.94 | 1.61 | -0.61 | fails at fast_hot |
| enc_2us (e- rms) | 250 (stretch 200) | 284 | 222 | 372 | -122 | fails at tt and fast_hot |
| supply_ripple (e- peak) | 200 | 50 to 224 | 85 to 286 | 106 to 246 | -86 | fails, 5 of 18 events |
| leakage_gain_shift (%), at 60 C | 3 | 0.16 | 0.07 | 0.17 | 2.83 | met |
| cdet_gain_shift (%) | 3 | 0.39 | 1.07 | 0.02 | 1.93 | met |
| offset_sigma (mV), 30 samples | 5 | 2.12 | | | 2.88 | met |
| power (mW) | 0.4 | 0.335 | | | 0.065 | met |
| function_typical (mV/fC) | 170 to 230 | 200 to 202 | | | 28 | met |
| function (mV/fC) | 170 to 230 | 200 to 202 | 172 to 185 | 191 to 213 | 1.7 | met |
| stability_preamp (deg) | 60 | 73 to 92 | 76 to 100 | 60.7 to 87 | 0.7 | met |
| stability_gain (deg) | 60 | 82 | 86 | 78 | 17.7 | met |
| stability_shaper (deg) | 60 | 72 to 95 | no value | 66 to 91 | | fails at slow_cold, operating point |
| stability_diffamp (deg) | 60 | 71 to 89 | no value | 60.6 to 84 | | fails at slow_cold, operating point |
| stability_bias (deg) | 60 | 103 to 126 | 75 to 130 | 87 to 108 | 15.2 | met |
| startup_bias (us) | 20 | 3.0 to 8.4 | 7.5 to 16.5 | 0.5 to 3.6 | 3.5 | met |
| rearm_stretch (us) | 8 | 8.46 | 8.46 | 8.46 | -0.46 | stretch missed |
| function_powerup (mV/fC) | 170 to 230 | -0.06 | -0.02 | 0.18 | | fails, no level held after power-up |
| rearm_residual (% FS) | 0.5 | 0.10 | 0.39 | 2.25 | -1.75 | fails at fast_hot |
| strobe_window (mV/fC) | 170 to 230 | 200 to 205 | 170.3 to 177 | 213 to 214 | 0.3 | met |
| vref_release (mV) | 1 | 0.07 | 50.6 | 0.05 | -49.6 | fails at slow_cold |
| release_step (mV) | 2 | 0.04 to 1.86 | 0.11 to 1.23 | 0.47 to 2.52 | -0.52 | fails at fast_hot |
| arrival_spread (e-) | 50 | 52.2 | 44.1 | 156 | -106 | fails at tt and fast_hot |
| psrr_band (e-) | 200 | 10 to 239 | 6 to 279 | 17 to 253 | -79 | fails |
| valid_flatness (mV) | 0.3 | 0.008 to 0.026 | 0.09 to 0.295 | 0.011 to 0.020 | 0.005 | met |
| preamp_cdet_gain_shift (%), extracted | 3 | 0.41 | 0.23 | 0.29 | 2.59 | met, `signoff/preamp.toml` |

enc_2us is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The noise bench weights the shaper's output noise by the difference of the freeze and hold samples, divides by the signal per charge between them, and lists every device's share grouped by block. The model rows, the logic bench, the reset test and the flow are not built yet. The rows after rearm_stretch are the project's own, in `signoff/channel.toml`. The levels of every node and the saturation margins at the three corners and six crossings are in `doc/levels.rst`, and the crossings' rows in `doc/crossings.rst`.

The preamplifier is drawn (`layout/preamp.py`, 281.6 x 317.7 um, DRC clean, LVS matched, in `signoff run signoff/preamp.toml`). `make extract` runs the layout match with `signoff extract` and merges the parallel fingers of Magic's netlist (524 transistors) into multi-finger devices (37), keeping every wiring capacitor (`layout/merge_parallel.py`). Both configurations simulate that netlist, so every channel figure above includes the drawn preamplifier's wiring. Magic's flat netlist gives the same charge gain within 0.11 % at tt and fast_hot, but takes three times the CPU, and with some wiring orders it stalled in ngspice (`doc/failures.rst`).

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

`make test` is the test command that `.ci/run` calls. `make layout` draws the preamplifier into `build/gds/preamp.gds`. `make levels` rewrites `doc/levels.rst`, and `make crossings` runs each block's shortest bench at the crossings and rewrites `doc/crossings.rst`. Neither is part of CI. While you work on one bench, run `signoff sim signoff/channel.toml BENCH --corner tt`.

## Ports

| Port | Direction | Level | Use |
| --- | --- | --- | --- |
| IN | analog in | VREF (0.346 V at tt, `make levels`, schematic) | detector pad, 1 pF to ground, leakage up to 0.5 pA out of the pin |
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

Every bench is a plain ngspice deck in `benches/` that includes the shared harness (`benches/harness.sp`) and the whole channel (`circuits/channel.sp`), or one block with the transistor bias block. The harness has the 1 pF detector with its leakage and shot noise, trapezoidal charge pulses of 150 ns, the supply with its optional ripple, the logic pins through 1 kohm, IREF with 100 Mohm of output resistance and the sequencer through d_cosim and Verilator. The scripts that compute a figure are in `benches/measure.py`, with tests in `tests/`. Besides the locked rows' benches, `arrival` prints the preamplifier's step at each reset release, the held level of 0.67 fC arriving 0.2, 10 and 50 us after READY with their spread, and the pedestal of a strobe with no charge. `psrr` is an AC run of the armed channel from VDD, which prints each block's transfer and the held shift in electrons at 10 kHz, 100 kHz, 1 MHz, 5 MHz and 20 MHz on both ranges. `preamp_cdet` runs the preamplifier alone with the transistor bias block, and is the row of `signoff/preamp.toml` on its extracted layout.

CPU time of each bench in the run above, summed over its corners and samples (each job runs one ngspice thread, timed from its files, with six jobs and a crossings run sharing the 8 cores):

| Bench | Runs | CPU (min) | Longest run (min) |
| --- | --- | --- | --- |
| ripple | 3 | 60.6 | 20.4 |
| arrival | 3 | 34.0 | 11.8 |
| offset | 30 | 20.8 | 0.9 |
| linearity_2us | 3 | 15.2 | 5.2 |
| rearm | 3 | 13.0 | 4.6 |
| powerup | 3 | 11.1 | 3.9 |
| event | 3 | 10.7 | 3.6 |
| leakage | 3 | 9.0 | 3.4 |
| linearity_500ns | 3 | 6.9 | 2.4 |
| cdet | 3 | 4.4 | 1.5 |
| stability_shaper | 3 | 3.8 | 3.3 |
| noise | 3 | 3.7 | 1.3 |
| strobe_window | 3 | 3.4 | 1.3 |
| stability_diffamp | 3 | 2.0 | 1.3 |
| other stability benches, startup, power, psrr | 13 | 2.4 | 0.6 |
| total | 85 | 201.1 | |

The arrival bench runs about 98 us of simulated time, and its longest run took 11.8 min in this loaded run, over the 10 min aimed at. The planted fault (`tests/faults/gain_divider_to_output.patch`, the gain stage's divider wired to its output) reruns the event bench at tt and took 226 s. The preamplifier's configuration (DRC, LVS, preamp_cdet at three corners and the layout fault) takes about 2 min.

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
