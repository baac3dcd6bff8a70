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

The figures below come from the clean-clone whole run of commit cdadedd (the commits after it change documents only): `bash .ci/run` in a fresh clone with an empty HOME, which ran `signoff run` on both configurations. The drawn core passed (SIGNOFF PASS: DRC, LVS, extraction, lna_wakeup at every corner and the layout fault). The receiver ended SIGNOFF OPEN: every failed row stands in `signoff/pending` with its reason. Mismatch rows ran 8 fixed seeds at tt.

The receiver rows simulate the extracted rx_core with the schematic amp5t, strongarm and bias_gen (signoff labels such a row "on the schematic" because three of its blocks are schematics). On the extracted core the squarer integrates too little to detect: its inner nodes carry 11 to 35 fF of wiring, which puts their poles below 4 GHz (see "Drawn core" in the design notes). The rows that count DET therefore fail, and no_false_detect and quiet_after_strong_echo are met only because nothing is detected. Before the core was drawn, the schematic receiver of this design (with 5.5 nH tank halves) detected 6 of 6 echoes at every corner with a 0.03 V margin, and 6 of 6 with no false frame at tt with the 0.2 V margin (frames runs on the schematic while the benches of commit 360b17d were written). The auto-zero rows run the correlator's schematic alone.

| row | limit | tt | ss_hot | ss_cold | ff_cold | simulated with |
|---|---|---|---|---|---|---|
| lna_wakeup | at most 1.0 ns | 0.93 | 0.93 | 0.94 | 0.93 | extracted core, LNA bench |
| s11 | at most -6 dB | -14.52 | -13.50 | -12.95 | -13.18 | extracted core, LNA bench |
| reject_2g4 | at least 10 dB | 15.60 | 16.17 | 15.91 | 14.58 | extracted core, LNA bench |
| reject_5g5 | at least 6 dB | 11.94 | 12.94 | 13.56 | 10.28 | extracted core, LNA bench |
| lna_stability | at least 20 dB | 68.73 | 66.81 | 64.33 | 72.00 | extracted core, LNA bench |
| detect | at least 6 frames | 0 | 0 | 0 | 0 | receiver, extracted core |
| no_false_detect | at most 0 frames | 0 | 0 | 0 | 0 | receiver, extracted core |
| ready | at least 2 frames | 0 | 0 | 0 | 0 | receiver, extracted core |
| function_typical | at least 2 frames | 1 |  |  |  | receiver, extracted core |
| energy | at most 230 pJ | 193.45 |  |  |  | receiver, extracted core |
| bias_startup | at least 1 uA | 2.77 | 2.78 | 2.27 | 2.85 | receiver, extracted core |
| recovery_after_strong_echo | at least 2 frames | 1 | 0 | 0 | 1 | receiver, extracted core |
| quiet_after_strong_echo | at most 0 frames | 0 | 0 | 0 | 0 | receiver, extracted core |
| noecho_spread | at most 10 mV | 55.50 | 41.30 | 113.02 | 18.64 | receiver, extracted core |
| kickback_error | -5 to 5 mV | -0.40 | -3.90 | -1.96 | 3.20 | amp5t, strongarm, bias_gen |
| auto_zero_step_up | -0.05 to 0.05 uA | 0.114 | -0.048 | -0.000 | -0.033 | correlator schematic |
| auto_zero_step_down | -0.05 to 0.05 uA | -0.016 | -0.203 | -0.054 | -0.098 | correlator schematic |
| detect_45dbm | at least 6 frames (stretch) | 0 | 0 | 0 | 0 | receiver, extracted core |
| powerdown_current | at most 1 uA at 85 C (stretch) | 0.13 | 0.01 | 0.01 | 1.17 | receiver, extracted core |

| row, 8 samples at tt | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| detect_mismatch | 0 | 0 | 6 | 0 | 2 | 0 | 0 | 6 |
| no_false_detect_mismatch | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 3 |
| noecho_spread_mismatch | 41.33 | 65.67 | 12.21 | 36.84 | 31.23 | 8.17 | 19.99 | 121.42 |

The frames bench prints its budget figures from the noise-free deck and the noise estimate from both decks (noise at AMP_OUT at the latch instant, an estimate from injected noise over nine frames). On the extracted core the steps over the threshold frame's AMP_OUT are mostly the no-echo level's own movement, because the echoes integrate little.

| corner | integral, 5 ns echo (mV) | step, 3 / 5 / 7 ns echo (mV) | droop, 3 ns echo (%) | hold change (mV) | noise at AMP_OUT (mV) | step-to-noise |
|---|---|---|---|---|---|---|
| tt | 18.0 | 92.6 / 104.1 / 111.5 | 100.0 | 4.1 | 15.3 | 6.0 |
| ss_hot | -6.0 | 52.2 / 86.0 / 105.2 | 100.0 | 3.3 | 11.2 | 4.6 |
| ss_cold | -2.0 | 124.4 / 123.3 / 112.7 | 100.0 | 6.0 | 37.4 | 3.0 |
| ff_cold | 39.8 | 112.2 / 124.5 / 133.8 | -59.3 | 4.0 | 7.3 | 15.4 |

The comparator offset row gave a sigma of 4.81 mV over the 8 samples against 3 mV. Not built yet, and listed in `signoff/pending`: the model and model_agreement, the logic bench, the reset test and the logic's OpenROAD flow, and the planted faults that come with them. The two planted faults of this design (a decimal slip in the comparator's charge-return device, caught by kickback_error, and a decimal slip in the layout's tank load, caught by LVS) were both caught.

### CPU time

The whole run took 188 CPU minutes (the `user` time of `.ci/run`) and 31 minutes on this 8-core machine, while another design job shared the machine, which is over the project's limit of 100 CPU minutes. The extracted core takes about 2.3 times the CPU of the schematic core, and the frames bench runs its frames twice (without and with noise) at 4 corners and 8 samples. On a 2-core machine the run would take about 94 minutes, inside CI's two hours. The table gives the sum of the run times of each bench's runs, with 8 runs sharing the cores, so it overstates the CPU time of a run alone.

| bench | runs | sum of run times |
|---|---|---|
| frames | 12 | 161.7 min |
| frames45 | 4 | 21.5 min |
| wake | 4 | 8.1 min |
| powerup | 4 | 12.8 min |
| recovery | 4 | 7.1 min |
| pd_leak | 4 | 3.7 min |
| corr_az | 4 | 2.5 min |
| quick | 1 | 2.1 min |
| kickback | 4 | 2.2 min |
| lna_stab | 4 | 1.4 min |
| energy | 1 | 0.9 min |
| lna_ac | 4 | 1.1 min |
| comparator_offset | 8 | 0.7 min |
| wake, drawn core configuration | 4 | 5.0 min |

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

Each receiver bench (quick, frames, frames45, recovery, powerup) first picks the tank trim code with an AC run and sizes the noise from `.noise`: the input noise at RFIN and the squarer's output current noise across the integrating nodes. For that operating point the search deck ties each current memory's hold node to VCM through 1 Gohm, and the runner refuses any deck whose operating point was not found. ngspice's devices are silent in a transient, so the counting deck adds that noise as seeded samples that behavioural sources interpolate, and every noise figure is an estimate. The frames bench also runs its frames once without noise or logic and prints the budget figures from that run; in a mismatch sample that run stops after the first frame with no input, because only the no-echo spread is read from it there. Each deck trims VTH in a first frame of its own, with no echo and no noise, to the no-echo AMP_OUT at the latch instant (9.9 ns after transmit, where the comparator latches) plus a 0.2 V margin, the same at every corner.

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
