# Moipul

Moipul is a duty-cycled IR-UWB radar receiver hard macro on SKY130 for a short-range presence sensor. It listens for the echo of a 4 GHz pulse with a 2 ns triangular envelope, sent at 1 MHz PRF, whose envelope starts 3 to 7 ns after transmit. A cascode LNA is switched on at its cascode gates 1 ns before the earliest echo while its bias stays on. A stacked Gilbert squarer multiplies the LNA output by itself and integrates the echo's energy on its own output nodes, a five-transistor amplifier turns the integral into one voltage, and a StrongARM comparator compares it with the threshold pin. Synchronous logic takes the decision at the clock edge 6 ns after the strobe, pulses DET for the frame and stretches RX_DATA to 16 clock cycles.

```
           lumped          rx_core (LNA and correlator, drawn)
RFIN ─[L1]─ RF_G ─[Cblk]─ lna ─ TANK_P/N ─ correlator ─ CORR_P/N ─ amp5t ─ AMP_OUT ─ strongarm ─ COMP ─ logic ─ DET
                            │   │                                                      │                  └─ RX_DATA
                            │ [LCT] centre tap on VDD                                 VTH
              EN_LNA, TRIM1:0      EN_RX, EN_LNA, INT, STB     EN_RX                   STB         CLK, RST_N, STB
bias_gen (PD) ─ VB_LNA, IB_CORR, IB_AMP, VCM ─> every analog block
```

The LNA and the correlator form rx_core, which is drawn in Magic by `layout/rx_core.tcl` and signed off from its extraction. amp5t, strongarm and bias_gen stay schematics. The logic is `rtl/moipul_logic.sv`, and a real-number SystemVerilog model of the whole receiver (`model/`) takes its parameters from block simulations at each corner. The datasheet (Moipul receiver datasheet, in `doc/`) is the user's guide to the macro. The design notes give the blocks, the budgets and every design attempt, and the review table lists each review finding with the run that covers it.

![rx_core layout](doc/rx_core_layout.png)

## Ports

| port | direction | function |
|---|---|---|
| RFIN | in | RF input, 50 ohm, through the lumped gate inductor L1 |
| PD | in | power-down, high turns every branch off |
| EN_RX | in | correlator and amp5t on; the correlator auto-zeroes while EN_LNA, INT and STB are low |
| EN_LNA | in | LNA cascode gates at VDD |
| INT | in | integration window |
| STB | in | comparator strobe; the comparator evaluates while it is high |
| VTH | in | threshold, a per-part trim; 1.06 pF of MIM inside |
| TRIM0, TRIM1 | in | tank trim code |
| CLK | in | 100 MHz logic clock, rising 5 ns after transmit |
| RST_N | in | logic reset, active low |
| COMP | out | comparator decision (moipul_afe) |
| DET | out | one-cycle detection pulse for the frame, 15 to 25 ns after transmit |
| RX_DATA | out | decision stretched to 16 clock cycles |
| VDD, VSS | supply | 1.71 to 1.89 V |

The lumped inductors are L1 (8 nH) and the centre-tapped tank coil LCT (two 3.7 nH halves, k = 0.6), each with a Q of 10 at 4 GHz, outside the drawn core.

## Frame timing

Frames repeat every 50 ns in the benches, and every 1 us (the 1 MHz PRF) in the spaced bench, and start 5 ns before transmit. Times are from transmit.

| signal | high from | high until |
|---|---|---|
| EN_RX | -5 ns | 12 ns |
| EN_LNA | 2 ns | 9.5 ns |
| INT | 3 ns | 9 ns |
| STB | 9 ns | 19 ns |
| CLK | rising at 5, 15, 25, 35, 45 ns | |
| COMP | 10.56 to 11.81 ns in the frames bench, 11.89 ns at the latest, for a detection | STB's fall |
| DET | 15 ns | 25 ns |

The logic registers COMP at the first rising CLK edge at which STB is high after being low, the edge at 15 ns, so COMP has about 3 ns to spare after the latch decides at the slowest corner.

## Getting started

You need the tools of this machine kind on PATH (ngspice, xschem, Icarus Verilog, Magic, netgen, KLayout, OpenROAD with its flow scripts in `$FLOW_HOME`, Yosys, Tcl) with the SKY130 kit under `$PDK_ROOT`, and the project's sign-off command `signoff`. `signoff` judges every figure against the specification, and the last line of its run is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Build everything (schematic netlists, the logic, the drawn core) and run the receiver at the typical corner on one echo frame and one frame with no input:

```
make demo
```

On this 8-core machine it takes about 85 seconds. At commit 71c04dd, in a clone whose path has capital letters, it ended with these lines:

```
quick tt: trim_code=3, det_echo=1, det_false=0, correct_frames=2, comp_rise_ns=9.7444
row function_typical, met on the schematic: 2 frames (at least 2) at tt
Not a sign-off. Schematic of amp5t, strongarm, bias_gen; runs in build/signoff/moipul.sim.quick/spec
```

`det_echo=1` is the DET of the echo frame and `det_false=0` the silent frame's. A path with capital letters is the case that the logic's co-simulation once could not load.

Run the tests as CI does (the bench runner's, the logic runner's, the flow report's and the model bench's own tests, then `signoff run` on the drawn core and on the receiver, every row at every corner):

```
make test
```

While you design, run one bench at one corner, for example `signoff sim signoff/moipul.toml quick --corner tt`. Note that any corner of a bench with mismatch rows also runs its 8 samples there (`frames` at one corner is nine runs). These make targets run outside CI:

| target | what it does |
|---|---|
| `make crossed` | the block benches at crossed corners |
| `make plots` | the datasheet's plots, from plot decks at tt |
| `make model-map` | the model's detection map against input level and echo delay at the four corners |
| `make model-yield` | the model's yield over 200 parts drawn from the 8 mismatch samples' block runs |
| `make layout-doc` | the layout picture |

## Receiver benches

Each receiver bench (quick, frames, frames45, recovery, powerup, spaced, overload) first picks the tank trim code with an AC run and sizes the noise from `.noise`: the input noise at RFIN and the squarer's output current noise across the integrating nodes. For that operating point the search deck ties each current memory's hold node to VCM through 1 Gohm and holds INT high, so that the correlator's reset is open, and the runner refuses any deck whose operating point was not found. ngspice's devices are silent in a transient, so the counting deck adds that noise as seeded samples that behavioural sources interpolate, and every noise figure is an estimate. The frames bench also runs its frames once without noise or logic and prints the budget figures from that run. In a mismatch sample that run stops after the first frame with no input, because only the no-echo spread is read from it there. Each deck trims VTH in a first frame of its own, with no echo and no noise, to the no-echo AMP_OUT at the latch instant (11.0 ns after transmit, within about 0.8 ns of the comparator's latch at every corner) plus a 0.2 V margin, the same at every corner.

| bench | frames after the threshold frame | prints |
|---|---|---|
| quick | -40 dBm echo at 5 ns, no input | DET counts, COMP rise |
| frames | no input; echoes at 3, 5, 7 ns at 0 and 90 degrees; -20 dBm at 0 and 10 ns | DET counts, COMP rise, steps, droop, spread, hold change, noise at AMP_OUT, step-to-noise ratio |
| frames45 | -45 dBm echoes at 3, 5, 7 ns, twice each | DET counts, COMP rise |
| recovery | -20 dBm echo at 5 ns, -40 dBm echo at 5 ns, no input | DET counts, COMP rise |
| powerup | from a supply ramp, PD released at 200 ns; echo, no input, echo from 1.205 us | DET counts, COMP rise, reference current |
| spaced | frames 1 us apart: -40 dBm echo at 3 ns, no input, -40 dBm echo at 7 ns | DET counts, COMP rise |
| overload | -20 dBm echo at 5 ns, no input, -20 dBm at 0 ns, -20 dBm at 10 ns, no input | DET counts, COMP rise |

The counting deck reads DET from 15.5 to 24.5 ns after each transmit and COMP's rise after the strobe. `comp_rise_ns` is the latest COMP rise over the frames after the threshold frame, and the flow's constraints take COMP's arrival from it. Decks without noise cap their steps at 100 ps, counting decks at 1 ns, where the noise grid holds the steps while RF is present, and the power-up deck crosses its first microsecond in steps of up to 5 ns with a breakpoint grid over its frames (design notes, "Step cap of the noise-free decks").

The runner copies the compiled logic into each run folder and runs ngspice there, and `spice/moipul_rx.spice` loads it by a relative name, because ngspice lowercases the co-simulation's path. A deck whose logic is not built is never written, and a log in which the co-simulation did not load ("Unable to open input file", "mismatched XSPICE/co-simulator") fails the bench.

## Model, logic bench and flow

`model/moipul_model.sv` is a real-number SystemVerilog model of the receiver with the ports and timing of moipul_rx, and it drives `rtl/moipul_logic.sv` itself. Its guide (`model/`) gives its equations and parameters. The model bench (`benches/model.tcl`) simulates the blocks at each corner through signoff's header and cell netlist, takes every parameter from those runs, runs the transistors and the model on the same frame (a -40 dBm echo at 5 ns, noise-free) and prints the model's error on the integrated correlator output at 9 ns.

| bench | what it runs | prints |
|---|---|---|
| model | block runs at the corner, the transistor frame, the model in Icarus | corr_error_pct and every parameter |
| logic_bench | the self-checking bench around the model (`tests/logic/`): trim, threshold and the receiver's frames, then the logic's edge cases on a second instance | failures |
| logic_reset | reset from unknown registers with unknown inputs, in Icarus | unknown_outputs |
| flow | the kit's stock OpenROAD flow on sky130hd (`flow/`), timed at the slow and fast corners with a 5% derate | setup_slack_ns, hold_slack_ns, violations |

A strobe with no rising clock edge inside it is ignored: it gives no DET and leaves RX_DATA's stretch as it was. The logic bench checks this with the other edge cases (COMP high outside the window, back-to-back detections, reset in the middle of a stretch).

The flow's SDC times CLK at 10 ns. STB's input delay follows its rise 4 ns after the CLK edge at 5 ns, and COMP's is the slowest COMP rise of the receiver benches, 5.7 ns after that edge, plus 1 ns of margin. The Liberty views are the kit's ss_100C_1v60 and ff_n40C_1v95, the nearest beyond the specification's corners, and both corners read one set of parasitics, because the platform has one.

## Results

The figures below come from the clean-clone whole run of commit 8579516: a fresh clone of the repository, with an empty HOME, running `bash .ci/run`, which ran the runner and script tests and then `signoff run` on both configurations. That clone had no `../shared` beside it, so signoff's lock check was not applicable there. The drawn core passed (SIGNOFF PASS: DRC, LVS, extraction, lna_wakeup at every corner and the layout fault). The receiver's verdict was SIGNOFF FAIL, only because recovery_after_strong_echo, which this design misses at ss_hot, was not yet in `signoff/pending`; the list now holds it, with every other failed row. All three of the receiver's planted faults were caught. A clean-clone whole run of commit 24947c9, which holds the updated list, gave the same figure in every row and ended SIGNOFF OPEN. Mismatch rows ran 8 fixed seeds at tt.

In this design the comparator decides on the held level that the threshold trim reads (design notes, "StrongARM comparator"). The comparator before it latched while AMP_OUT still fell from the correlator's hold edge, so its decisions weighed AMP_OUT before the hold edge had pulled it down, by 110 to 175 mV, to the level that the trim reads (scratch waveforms of the quick and overload decks, design notes, "Decision noise and the threshold margin"). The detections at ss_hot and at -45 dBm at tt that the earlier runs counted rested on that, and so did the false DET in the power-up bench's frame with no input at ss_hot. Their rows now show what the held level gives.

The receiver rows simulate the extracted rx_core with the schematic amp5t, strongarm and bias_gen (signoff labels such a row "on the schematic" because three of its blocks are schematics). The auto-zero rows run the correlator's schematic alone, with the drawn core's wiring as its wire-load estimates.

| row | limit | tt | ss_hot | ss_cold | ff_cold | simulated with |
|---|---|---|---|---|---|---|
| lna_wakeup | at most 1.0 ns | 0.93 | 0.94 | 0.94 | 0.93 | extracted core, LNA bench |
| s11 | at most -6 dB | -15.07 | -13.99 | -12.87 | -13.67 | extracted core, LNA bench |
| reject_2g4 | at least 10 dB | 15.60 | 16.17 | 16.01 | 14.56 | extracted core, LNA bench |
| reject_5g5 | at least 6 dB | 12.62 | 13.68 | 13.66 | 10.96 | extracted core, LNA bench |
| lna_stability | at least 20 dB | 66.55 | 64.05 | 63.62 | 70.23 | extracted core, LNA bench |
| detect | at least 6 frames | 6 | **2** | 6 | 6 | receiver, extracted core |
| no_false_detect | at most 0 frames | 0 | 0 | 0 | 0 | receiver, extracted core |
| ready | at least 2 frames | 2 | 2 | **0** | 2 | receiver, extracted core |
| function_typical | at least 2 frames | 2 |  |  |  | receiver, extracted core |
| energy | at most 230 pJ | 220.98 |  |  |  | receiver, extracted core |
| bias_startup | at least 1 uA | 2.77 | 2.78 | 2.27 | 2.85 | receiver, extracted core |
| model_agreement | at most 20% | 3.95 | 2.76 | 3.33 | 3.93 | model against the receiver, extracted core |
| recovery_after_strong_echo | at least 2 frames | 2 | **1** | 2 | 2 | receiver, extracted core |
| quiet_after_strong_echo | at most 0 frames | 0 | 0 | 0 | 0 | receiver, extracted core |
| noecho_spread | at most 10 mV | **11.32** | 5.77 | 9.56 | **10.70** | receiver, extracted core |
| kickback_error | -5 to 5 mV | 0.80 | -1.14 | 1.32 | 3.63 | amp5t, strongarm, bias_gen |
| auto_zero_step_up | -0.05 to 0.05 uA | **0.991** | **2.151** | **0.854** | **0.405** | correlator schematic |
| auto_zero_step_down | -0.05 to 0.05 uA | -0.022 | **-1.742** | **-0.928** | **-0.285** | correlator schematic |
| detect_45dbm | at least 6 frames (stretch) | 0 | 0 | 6 | 6 | receiver, extracted core |
| powerdown_current | at most 1 uA at 85 C (stretch) | 0.17 | 0.02 | 0.02 | 1.50 | receiver, extracted core |

Bold figures miss their limit. At ss_hot the 3 ns echoes leave AMP_OUT 100 and 108 mV and the 5 ns echoes 20 and 35 mV under VTH, and in the recovery bench the -40 dBm echo after a -20 dBm one is 8.7 mV under. At -45 dBm every echo at tt stands 67 to 97 mV under VTH. Section "Detection at ss_hot" of the design notes records five attempts.

The project rows below hold the frames bench at conditions that no locked corner has, the spaced bench at ss_hot, and the overload bench (no input, then -20 dBm at 0 ns, right after a -20 dBm echo) at tt, -20 C, 1.89 V and at ss_hot:

| row | limit | condition | figure | simulated with |
|---|---|---|---|---|
| detect_hot_typical | at least 6 frames | tt, 1.71 V, 85 C | **0** | receiver, extracted core |
| no_false_detect_hot_typical | at most 0 frames | tt, 1.71 V, 85 C | 0 | receiver, extracted core |
| detect_hot_fast | at least 6 frames | ff, 1.89 V, 85 C, passives low | **0** | receiver, extracted core |
| no_false_detect_hot_fast | at most 0 frames | ff, 1.89 V, 85 C, passives low | 0 | receiver, extracted core |
| detect_spaced | at least 3 correct frames | ss_hot, frames 1 us apart | **2** (the 3 ns echo 133 mV under VTH) | receiver, extracted core |
| no_false_detect_overload_cold | at most 0 frames | tt, -20 C, 1.89 V | 0 | receiver, extracted core |
| no_false_detect_overload | at most 0 frames | ss_hot | 0 | receiver, extracted core |

On hot typical parts the 7 ns echoes stand 66 and 78 mV under VTH and the others 137 to 167 mV, and on hot fast parts every echo stands 158 to 194 mV under. The integrating nodes leak on hot parts (design notes, "Integrating nodes on hot parts").

| row, 8 samples at tt | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| detect_mismatch | 0 | 0 | 0 | 6 | 0 | 0 | 0 | 4 |
| no_false_detect_mismatch | 0 | 0 | 0 | 3 | 0 | 0 | 0 | 0 |
| noecho_spread_mismatch (mV) | 7.72 | 26.08 | 6.00 | 0.94 | 9.08 | 3.18 | 23.91 | 2.01 |

The comparator's new devices change the draws of the mismatch samples, so sample numbers do not name the same parts as in earlier runs. The no-echo AMP_OUT sits at 1.37 to 1.79 V on samples 1, 2 and 5 and at 0.14 to 0.28 V on samples 3, 4, 6 and 7. The comparator offset row gave a sigma of 5.03 mV over the 8 samples against 3 mV.

| logic row | limit | figure |
|---|---|---|
| logic_bench | at most 0 failures | 0 |
| logic_reset | at most 0 unknown outputs | 0 |
| flow_setup | at least 0 ns | 0.883 |
| flow_hold | at least 0 ns | 0.216 |
| flow_route | at most 0 violations | 0 |

The frames bench prints its budget figures from the noise-free deck and the noise estimate from both decks (noise at AMP_OUT at the latch instant, an estimate from injected noise over nine frames). The 80 mV floor of the weakest step is missed at ss_hot (85.5 mV for the 3 ns echo, against the 0.2 V margin), and the droop budget of 15% is missed at every corner but ss_cold, where the integral keeps rising after the echo.

| corner | integral, 5 ns echo (mV) | step, 3 / 5 / 7 ns echo (mV) | droop, 3 ns echo (%) | hold change (mV) | noise at AMP_OUT (mV) | step-to-noise | COMP rise (ns) |
|---|---|---|---|---|---|---|---|
| tt | 30.9 | 296.6 / 358.9 / 413.2 | 57.2 | 3.0 | 15.5 | 19.1 | 11.08 |
| ss_hot | 10.8 | 85.5 / 171.0 / 261.5 | 98.5 | -1.3 | 10.1 | 8.5 | 11.81 |
| ss_cold | 128.0 | 523.8 / 545.2 / 537.0 | -44.1 | 11.0 | 20.8 | 25.2 | 11.43 |
| ff_cold | 75.0 | 493.7 / 554.3 / 585.3 | 37.1 | 3.1 | 14.6 | 33.8 | 10.56 |

The latest COMP rise over all receiver benches was 11.89 ns after transmit (power-up bench at ss_cold), which the flow's SDC takes with 1 ns of margin. The four planted faults were caught: a decimal slip in the comparator's charge-return device (kickback_error), a decimal slip in bias_gen's LNA reference diode that moves the model's LNA gain (function_typical), a stretch counter one cycle short (logic_bench), and a decimal slip in the layout's tank load (LVS, drawn core).

The model's records, run outside CI with the model bench's parameters, are in `doc/`: the detection map against input level and echo delay at each corner, and the yield of 200 parts drawn from the 8 mismatch samples' block runs. Both were made with the comparator before this design, whose decision time was 0.63 ns at tt, and were not rerun. Both say what was run and what was left out.

### CPU time

The whole run of commit 8579516 took 163.2 CPU minutes (the `user` time of `.ci/run`) and 37.1 minutes on this 8-core machine, with scratch simulations beside it for part of the run. The clean-clone whole run of commit 24947c9, which changes only documents, the pending list and the model's typical parameters, took 159.8 CPU minutes and 35.9 minutes with nothing else running, and gave the same figure in every row, with the verdicts SIGNOFF PASS (drawn core) and SIGNOFF OPEN (receiver). The clean-clone whole run of commit bfa3b5e, which changes only the datasheet, this README and a pending reason, took 142.4 CPU minutes and 28.1 minutes with nothing else running, with the same figures and verdicts. The clean-clone whole runs of commits 1324897 (label names in strongarm and documents) and 34894d7 (documents and a pending reason) took 143.7 and 167.4 CPU minutes, 29.2 and 31.3 minutes with nothing else running, again with the same figures and verdicts. All five are over the project's limit of 100 CPU minutes, and the limit stays in the pending list. The run of commit f1edf80 took 148.1 CPU minutes and 31.0 minutes with nothing else running, and the same benches without the hot and spaced runs took 95.4 CPU minutes in the run of commit 0c19047. `signoff/pending` lists the limit (ci_cpu_minutes). `make test` runs signoff with at most six simulations at once (the design notes, "Benches and CPU time"). The table gives the sum of the run times of each bench's runs in the run of commit 8579516, several sharing the cores at once.

| bench | runs | sum of run times |
|---|---|---|
| frames | 14 | 97.9 min |
| frames45 | 4 | 20.8 min |
| powerup | 4 | 13.7 min |
| recovery | 4 | 10.6 min |
| overload | 2 | 7.6 min |
| model | 4 | 7.2 min |
| wake | 4 | 5.9 min |
| spaced | 1 | 5.2 min |
| corr_az | 4 | 4.0 min |
| kickback | 4 | 3.8 min |
| flow | 1 | 3.4 min |
| quick | 1 | 2.2 min |
| lna_stab | 4 | 1.7 min |
| comparator_offset | 8 | 1.5 min |
| energy | 1 | 0.9 min |
| lna_ac | 4 | 0.8 min |
| pd_leak | 4 | 0.4 min |
| logic_bench, logic_reset | 2 | 0.1 min |
| wake, drawn core configuration | 4 | 6.2 min |

The planted faults rerun their rows: kickback_error at the four corners, function_typical and logic_bench once each, and LVS on the drawn core.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | schematics and symbols: lna, amp5t, strongarm, bias_gen, and the correlator with its sheets correlator_squarer, correlator_bias, correlator_phase and correlator_memory |
| spice/ | rx_core, moipul_afe, moipul_rx and the lumped inductors |
| layout/ | the Magic Tcl script that draws rx_core, its guide, and the picture script |
| rtl/ | moipul_logic.sv and its co-simulation wrapper |
| model/ | the real-number model, its frame testbench, parameter extraction, records and guide |
| flow/ | the OpenROAD flow script, its configuration and SDC |
| benches/ | ngspice decks, the receiver bench runner, the model and logic bench runners, and the crossed-corner configuration |
| signoff/ | the locked limits, the two configurations and the pending list |
| tests/ | tests of the runners and scripts, the logic's benches (`tests/logic/`), the model's typical parameters (`tests/cases/`) and the planted faults |
| doc/ | datasheet, design review table, design notes, the model's records, plots and their decks |
