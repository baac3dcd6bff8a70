# Moipul

Moipul is a duty-cycled IR-UWB radar receiver hard macro on SKY130 for a short-range presence sensor. It listens for the echo of a 4 GHz pulse with a 2 ns triangular envelope, sent at 1 MHz PRF, whose envelope starts 3 to 7 ns after transmit. A cascode LNA is switched on at its cascode gates 1 ns before the earliest echo while its bias stays on. A stacked Gilbert squarer multiplies the LNA output by itself and integrates the echo's energy on its own output nodes, a five-transistor amplifier turns the integral into one voltage, and a StrongARM comparator compares it with the threshold pin. Synchronous logic takes the decision after the strobe, pulses DET for the frame and stretches RX_DATA to 16 clock cycles.

```
           lumped          rx_core (LNA and correlator, drawn)
RFIN ─[L1]─ RF_G ─[Cblk]─ lna ─ TANK_P/N ─ correlator ─ CORR_P/N ─ amp5t ─ AMP_OUT ─ strongarm ─ COMP ─ logic ─ DET
                            │   │                                                      │                  └─ RX_DATA
                            │ [LCT] centre tap on VDD                                 VTH
              EN_LNA, TRIM1:0      EN_RX, EN_LNA, INT, STB     EN_RX                   STB         CLK, RST_N, STB
bias_gen (PD) ─ VB_LNA, IB_CORR, IB_AMP, VCM ─> every analog block
```

The LNA and the correlator form rx_core, which is drawn in Magic by `layout/rx_core.tcl` and signed off from its extraction. amp5t, strongarm and bias_gen stay schematics. The design notes (`doc/design_notes.md`) give the blocks, the budgets and every design attempt; the review table (`doc/design_review.rst`) lists each review finding with the run that covers it.

![rx_core layout](doc/rx_core_layout.png)

## Results

The figures below come from the clean-clone whole run of commit baa3a61 (the commits after it change documents only): `git clone . /tmp/clean && cd /tmp/clean && time HOME=$(mktemp -d) bash .ci/run`, which ran `signoff run` on both configurations. That clone had no `../shared` beside it, so signoff's lock check was not applicable there; `signoff lock` from the project passed, and the locked files equal their copies in `signoff/`. The clean-clone run of commit ae1102b, whose design is the same, gave the same figures. The drawn core passed (SIGNOFF PASS: DRC, LVS, extraction, lna_wakeup at every corner and the layout fault). The receiver ended SIGNOFF OPEN: every failed row stands in `signoff/pending` with its reason, and the circuit fault was caught. Mismatch rows ran 8 fixed seeds at tt.

The receiver rows simulate the extracted rx_core with the schematic amp5t, strongarm and bias_gen (signoff labels such a row "on the schematic" because three of its blocks are schematics). The auto-zero rows run the correlator's schematic alone, with the drawn core's wiring as its wire-load estimates.

| row | limit | tt | ss_hot | ss_cold | ff_cold | simulated with |
|---|---|---|---|---|---|---|
| lna_wakeup | at most 1.0 ns | 0.93 | 0.94 | 0.94 | 0.93 | extracted core, LNA bench |
| s11 | at most -6 dB | -15.07 | -13.99 | -12.87 | -13.67 | extracted core, LNA bench |
| reject_2g4 | at least 10 dB | 15.60 | 16.17 | 16.01 | 14.56 | extracted core, LNA bench |
| reject_5g5 | at least 6 dB | 12.62 | 13.68 | 13.66 | 10.96 | extracted core, LNA bench |
| lna_stability | at least 20 dB | 66.55 | 64.05 | 63.62 | 70.23 | extracted core, LNA bench |
| detect | at least 6 frames | 6 | 6 | 6 | 6 | receiver, extracted core |
| no_false_detect | at most 0 frames | 0 | 0 | 0 | 0 | receiver, extracted core |
| ready | at least 2 frames | 2 | 0 | 0 | 2 | receiver, extracted core |
| function_typical | at least 2 frames | 2 |  |  |  | receiver, extracted core |
| energy | at most 230 pJ | 221.10 |  |  |  | receiver, extracted core |
| bias_startup | at least 1 uA | 2.77 | 2.78 | 2.27 | 2.85 | receiver, extracted core |
| recovery_after_strong_echo | at least 2 frames | 2 | 2 | 2 | 2 | receiver, extracted core |
| quiet_after_strong_echo | at most 0 frames | 0 | 0 | 0 | 0 | receiver, extracted core |
| noecho_spread | at most 10 mV | 10.01 | 0.43 | 16.72 | 10.99 | receiver, extracted core |
| kickback_error | -5 to 5 mV | -0.40 | -3.90 | -1.96 | 3.20 | amp5t, strongarm, bias_gen |
| auto_zero_step_up | -0.05 to 0.05 uA | 0.991 | 2.151 | 0.854 | 0.405 | correlator schematic |
| auto_zero_step_down | -0.05 to 0.05 uA | -0.022 | -1.742 | -0.928 | -0.285 | correlator schematic |
| detect_45dbm | at least 6 frames (stretch) | 6 | 4 | 6 | 6 | receiver, extracted core |
| powerdown_current | at most 1 uA at 85 C (stretch) | 0.17 | 0.02 | 0.02 | 1.50 | receiver, extracted core |

| row, 8 samples at tt | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| detect_mismatch | 0 | 0 | 6 | 6 | 0 | 6 | 6 | 6 |
| no_false_detect_mismatch | 0 | 0 | 3 | 3 | 0 | 3 | 2 | 0 |
| noecho_spread_mismatch | 3.18 | 3.47 | 5.87 | 1.43 | 27.77 | 8.47 | 12.17 | 2.49 |

The frames bench prints its budget figures from the noise-free deck and the noise estimate from both decks (noise at AMP_OUT at the latch instant, an estimate from injected noise over nine frames).

| corner | integral, 5 ns echo (mV) | step, 3 / 5 / 7 ns echo (mV) | droop, 3 ns echo (%) | hold change (mV) | noise at AMP_OUT (mV) | step-to-noise |
|---|---|---|---|---|---|---|
| tt | 31.0 | 299.9 / 366.2 / 411.2 | 57.2 | 3.9 | 14.3 | 21.0 |
| ss_hot | 10.7 | 75.2 / 163.1 / 263.0 | 98.7 | 1.2 | 8.5 | 8.8 |
| ss_cold | 128.0 | 542.9 / 565.2 / 554.5 | -44.1 | 11.2 | 21.0 | 25.8 |
| ff_cold | 75.3 | 497.1 / 555.3 / 523.6 | 37.1 | 4.4 | 28.7 | 17.3 |

The comparator offset row gave a sigma of 4.81 mV over the 8 samples against 3 mV. Not built yet, and listed in `signoff/pending`: the model and model_agreement, the logic bench, the reset test and the logic's OpenROAD flow, and the planted faults that come with them. The two planted faults of this design (a decimal slip in the comparator's charge-return device, caught by kickback_error, and a decimal slip in the layout's tank load, caught by LVS) were both caught.

### CPU time

The whole run took 87.7 CPU minutes (the `user` time of `.ci/run`) and 16.0 minutes on this 8-core machine, with nothing else running, within the project's limit of 100 CPU minutes. Three other clean-clone runs of the same benches on the same day took 86.3 (commit aa44c79), 77.5 (commit 540ba84, which failed only because `signoff/pending` no longer listed detect_mismatch) and 93.7 CPU minutes (commit ae1102b), so the machine moves the total by about 10%. `make test` runs signoff with at most six simulations at once: on this machine eight at once slowed each run by about a quarter (the design notes, "Benches and CPU time"). The previous design's run, at eight at once, took 111 CPU minutes. The table gives the sum of the run times of each bench's runs, several sharing the cores at once.

| bench | runs | sum of run times |
|---|---|---|
| frames | 12 | 54.2 min |
| frames45 | 4 | 6.7 min |
| wake | 4 | 4.6 min |
| powerup | 4 | 3.6 min |
| recovery | 4 | 4.5 min |
| pd_leak | 4 | 0.2 min |
| corr_az | 4 | 2.7 min |
| quick | 1 | 0.7 min |
| kickback | 4 | 2.0 min |
| lna_stab | 4 | 0.8 min |
| energy | 1 | 0.5 min |
| lna_ac | 4 | 0.5 min |
| comparator_offset | 8 | 0.8 min |
| wake, drawn core configuration | 4 | 3.8 min |

## Getting started

You need the tools of this machine kind on PATH (ngspice, xschem, Icarus Verilog, Magic, netgen, KLayout, Tcl) with the SKY130 kit under `$PDK_ROOT`, and the project's sign-off command `signoff`. `signoff` judges every figure against the specification; the last line of its run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Build everything (schematic netlists, the logic, the drawn core) and run the receiver at the typical corner on one echo frame and one frame with no input:

```
make demo
```

Run the tests as CI does (the bench runner's tests, then `signoff run` on the drawn core and on the receiver, every row at every corner):

```
make test
```

While you design, run one bench at one corner, for example `signoff sim signoff/moipul.toml frames --corner tt` (the tt corner of a bench with mismatch rows also runs its 8 samples). `make crossed` runs the block benches at crossed corners outside CI, and `make layout-doc` redraws the layout picture.

## Receiver benches

Each receiver bench (quick, frames, frames45, recovery, powerup) first picks the tank trim code with an AC run and sizes the noise from `.noise`: the input noise at RFIN and the squarer's output current noise across the integrating nodes. For that operating point the search deck ties each current memory's hold node to VCM through 1 Gohm and holds INT high, so that the correlator's reset is open, and the runner refuses any deck whose operating point was not found. ngspice's devices are silent in a transient, so the counting deck adds that noise as seeded samples that behavioural sources interpolate, and every noise figure is an estimate. The frames bench also runs its frames once without noise or logic and prints the budget figures from that run; in a mismatch sample that run stops after the first frame with no input, because only the no-echo spread is read from it there. Each deck trims VTH in a first frame of its own, with no echo and no noise, to the no-echo AMP_OUT at the latch instant (9.9 ns after transmit, where the comparator latches) plus a 0.2 V margin, the same at every corner.

| bench | frames after the threshold frame | prints |
|---|---|---|
| quick | -40 dBm echo at 5 ns, no input | DET counts |
| frames | no input; echoes at 3, 5, 7 ns at 0 and 90 degrees; -20 dBm at 0 and 10 ns | DET counts, steps, droop, spread, hold change, noise at AMP_OUT, step-to-noise ratio |
| frames45 | -45 dBm echoes at 3, 5, 7 ns, twice each | DET counts |
| recovery | -20 dBm echo at 5 ns, -40 dBm echo at 5 ns, no input | DET counts |
| powerup | from a supply ramp, PD released at 200 ns; echo, no input, echo from 1.205 us | DET counts, reference current |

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
| CLK | in | 100 MHz logic clock |
| RST_N | in | logic reset, active low |
| COMP | out | comparator decision (moipul_afe) |
| DET | out | one-cycle detection pulse for the frame |
| RX_DATA | out | decision stretched to 16 clock cycles |
| VDD, VSS | supply | 1.71 to 1.89 V |

The lumped inductors are L1 (8 nH) and the centre-tapped tank coil LCT (two 3.7 nH halves, k = 0.6), each with a Q of 10 at 4 GHz, outside the drawn core.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | schematics and symbols: lna, amp5t, strongarm, bias_gen, and the correlator with its sheets correlator_squarer, correlator_bias, correlator_phase and correlator_memory |
| spice/ | rx_core, moipul_afe, moipul_rx and the lumped inductors |
| layout/ | the Magic Tcl script that draws rx_core, its guide, and the picture script |
| rtl/ | moipul_logic.sv and its co-simulation wrapper |
| benches/ | ngspice decks, the receiver bench runner and the crossed-corner configuration |
| signoff/ | the locked limits, the two configurations and the pending list |
| tests/ | tests of the bench runner and the planted faults |
| doc/ | design review table, design notes and the layout picture |
