# Moipul

Moipul is a duty-cycled IR-UWB radar receiver hard macro on SKY130 for a short-range presence sensor. It listens for the echo of a 4 GHz pulse with a 2 ns triangular envelope, sent at 1 MHz PRF, whose envelope starts 3 to 7 ns after transmit. A cascode LNA is switched on at its cascode gates 1 ns before the earliest echo while its bias stays on. A stacked Gilbert squarer multiplies the LNA output by itself and integrates the echo's energy on its own output nodes, a five-transistor amplifier turns the integral into one voltage, and a StrongARM comparator compares it with the threshold pin. Synchronous logic takes the decision after the strobe, pulses DET for the frame and stretches RX_DATA to 16 clock cycles.

```
           lumped          rx_core (LNA and correlator)                     
RFIN ─[L1]─ RF_G ─[Cblk]─ lna ─ TANK_P/N ─ correlator ─ CORR_P/N ─ amp5t ─ AMP_OUT ─ strongarm ─ COMP ─ logic ─ DET
                            │   │                                                      │                  └─ RX_DATA
                            │ [LCT] centre tap on VDD                                 VTH
              EN_LNA, TRIM1:0      EN_RX, EN_LNA, INT, STB     EN_RX                   STB         CLK, RST_N, STB
bias_gen (PD) ─ VB_LNA, IB_CORR, IB_AMP, VCM ─> every analog block
```

## Results

Every figure below comes from the schematic netlists (no layout is drawn yet) of the whole run `signoff run signoff/moipul.toml` made on this machine at commit 5d48d96, the last design change. Its verdict was SIGNOFF OPEN: every failed item is listed in `signoff/pending`. Mismatch rows ran 8 fixed seeds at tt.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| lna_wakeup, settling of the tone envelope (ns) | at most 1.0 | 0.80 | 0.94 | 0.82 | 0.74 | met on the schematic; the row asks for the extracted core |
| detect, echo frames with DET | at least 6 | 6 | 3 | 6 | 6 | missed at ss_hot |
| detect_mismatch, worst of 8 samples | at least 6 | 0 | | | | missed |
| no_false_detect, false frames | at most 0 | 0 | 0 | 2 | 0 | missed at ss_cold |
| no_false_detect_mismatch, worst of 8 samples | at most 0 | 3 | | | | missed |
| reject_2g4 (dB) | at least 10 | 16.2 | 16.4 | 16.2 | 15.5 | met |
| reject_5g5 (dB) | at least 6 | 14.0 | 15.5 | 15.3 | 12.1 | met |
| s11 (dB) | at most -6 | -20.7 | -12.7 | -12.7 | -18.7 | met on the schematic; the row asks for the extracted core |
| energy (pJ per pulse) | at most 230 | 159.7 | | | | met |
| ready, echo frames with DET 1 us after PD falls | at least 2 | 2 | 2 | 0 | 2 | missed at ss_cold |
| function_typical, correct frames | at least 2 | 2 | | | | met |
| lna_stability, ringing decay in 2 ns (dB) | at least 20 | 65.4 | 58.0 | 59.9 | 71.8 | met |
| bias_startup, reference current (uA) | at least 1 | 2.77 | 2.78 | 2.27 | 2.86 | met |
| detect_45dbm (stretch) | at least 6 | 3 | 0 | 6 | 6 | missed |
| powerdown_current at 85 C (stretch, uA) | at most 1 | 0.13 | 0.014 | 0.014 | 1.30 | missed at ff_cold |
| recovery_after_strong_echo (project row) | at least 2 | 2 | | | | met |
| kickback_error (project row, mV) | -5 to 5 | -0.78 | -4.62 | -2.55 | 4.62 | met |
| auto_zero_step_up (project row, uA) | -0.05 to 0.05 | 0.114 | -0.048 | -0.0003 | -0.033 | missed at tt |
| auto_zero_step_down (project row, uA) | -0.05 to 0.05 | -0.016 | -0.203 | -0.054 | -0.098 | missed |

The model, the logic bench and reset test, the logic's OpenROAD flow, the drawn rx_core and the planted faults are not built yet; their rows stand in `signoff/pending`. Each receiver bench first trims VTH in a threshold frame of its own, with no echo and no noise, then counts DET frame by frame. The frames benches add seeded noise at RFIN, at VTH and across the integrating nodes. Its size is an estimate from `.noise` (input noise at 4 GHz, the squarer's output current noise at 100 MHz with the nodes integrating), because ngspice's devices are silent in a transient.

### CPU time of each bench

Each figure is the wall time of one run of that whole run, with 8 runs sharing the 8 cores, which is close to its CPU time.

| bench | one run | runs | total |
|---|---|---|---|
| frames | 8.3 to 9.1 min | 12 (4 corners, 8 samples) | 104 min |
| frames45 | 6.1 to 6.4 min | 4 | 25 min |
| quick | 2.7 min | 1 | 2.7 min |
| recovery | 2.7 min | 1 | 2.7 min |
| powerup | 2.0 min | 4 | 8.1 min |
| wake | 37 to 41 s | 4 | 2.6 min |
| corr_az | 29 to 31 s | 4 | 2.0 min |
| kickback | 21 to 24 s | 4 | 1.6 min |
| pd_leak | 11 to 13 s | 4 | 0.8 min |
| energy | 10 s | 1 | 0.2 min |
| lna_stab | 5 to 6 s | 4 | 0.4 min |
| lna_ac | 2 to 3 s | 4 | 0.2 min |

The whole spec check took 1214 s on 8 cores. On a 2-core machine the same 150 CPU minutes take about 75 minutes, inside CI's two hours but past the 30 minute aim, so the frames deck must not grow.

## Getting started

You need the tools of this machine kind on PATH (ngspice, xschem, Icarus Verilog, Tcl) with the SKY130 kit under `$PDK_ROOT`, and the project's sign-off command `signoff`. `signoff` judges every figure against the specification; the last line of its run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Build everything and run the receiver at the typical corner on one echo frame and one frame with no input (it prints `det_echo` and `det_false`, the DET count of each kind of frame):

```
make demo
```

Run the tests as CI does (netlists, logic, the bench runner's tests, then `signoff run` on every row at every corner):

```
make test
```

## Ports

| port | direction | function |
|---|---|---|
| RFIN | in | RF input, 50 ohm, through the lumped gate inductor L1 |
| PD | in | power-down, high turns every branch off |
| EN_RX | in | correlator and amp5t on; the correlator auto-zeroes while EN_LNA, INT and STB are low |
| EN_LNA | in | LNA cascode gates at VDD |
| INT | in | integration window |
| STB | in | comparator strobe; the comparator evaluates while it is high |
| VTH | in | threshold, a per-part trim; at least 1 pF of MIM inside |
| TRIM0, TRIM1 | in | tank trim code |
| CLK | in | 100 MHz logic clock |
| RST_N | in | logic reset, active low |
| COMP | out | comparator decision (moipul_afe) |
| DET | out | one-cycle detection pulse for the frame |
| RX_DATA | out | decision stretched to 16 clock cycles |
| VDD, VSS | supply | 1.71 to 1.89 V |

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols: lna, correlator, amp5t, strongarm, bias_gen |
| spice/ | rx_core, moipul_afe, moipul_rx and the lumped inductors |
| rtl/ | moipul_logic.sv and its co-simulation wrapper |
| benches/ | ngspice decks and the receiver bench runner |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | tests of the bench runner |
| doc/ | design review table and design notes |
