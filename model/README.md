# Receiver model

`moipul_model.sv` is a real-number SystemVerilog model of the Moipul receiver for Icarus Verilog (`iverilog -g2012`). It has the ports and timing of the transistor macro moipul_rx and instantiates the real logic, `rtl/moipul_logic.sv`, which drives DET and RX_DATA from the model's comparator. It carries the 4 GHz carrier with a 2.5 ps step while the LNA is on or its tank rings, and a 100 ps step otherwise. Every parameter comes from block simulations at a corner, made by the model bench (`benches/model.tcl`).

## Ports

| port | type | function |
|---|---|---|
| rfin | real, in | voltage at a matched RFIN in volts, half the 50 ohm source's EMF |
| pd, en_lna, en_rx, integrate, stb | logic, in | PD, EN_LNA, EN_RX, INT and STB of the macro |
| vth | real, in | threshold in volts |
| trim0, trim1 | logic, in | tank trim code |
| clk, rst_n | logic, in | logic clock and reset |
| det, rx_data | logic, out | outputs of the logic |

A testbench can read `corr_diff` (CORR_P - CORR_N, V), `amp_out` (V) and `comp` hierarchically. Between frames it can write `offset_current_shift` (A), `corr_start_shift` (V) and `comparator_offset_shift` (V) to model another part. The plusarg `+decision_noise` adds the decision noise estimate at each decision, with the seed of `+noise_seed=N`.

## Equations

| block | equation |
|---|---|
| LNA | the tank voltage v is a band-pass of gain G at f0 with loaded Q, driven by rfin: dv/dt = (w0/Q)(G rfin - v) - w0 y, dy/dt = w0 v, with w0 = 2 pi f0; G, f0 and Q follow the trim code; the input devices conduct LNA_WAKE_DELAY after EN_LNA rises, and the envelope then grows with the tank's own time constant Q/(pi f0) |
| squarer | i = K v^2 / (1 + v^2/Vs^2) + I_offset |
| integrating nodes | C d(corr_diff)/dt = i - corr_diff C/tau from INT's rise until HOLD_DELAY after INT falls; corr_diff then takes the hold step and leaks with tau; before INT, with EN_RX high, corr_diff is the residual CORR_START that the auto-zero and reset leave; in idle it is zero |
| amp5t | amp_out follows A_level + S tanh(A corr_diff / S) through one pole at the bandwidth, with S = AMP_HIGH - AMP_LEVEL above the level and AMP_LEVEL - AMP_LOW below it |
| comparator | COMP_DECISION_TIME after STB rises, COMP = (amp_out - vth - COMP_OFFSET + noise > 0); COMP is cleared when STB falls |

## Parameters

The parameters are `localparam` lines of one include file, named by the macro `MOIPUL_MODEL_PARAMETERS` (default `model_tt.svh`, found on the include path). `tests/cases/model_tt.svh` is the model bench's file at tt, from the clean-clone whole run of commit 8579516, and the tt column below is read from it; compile with `-I tests/cases` to use it, or give another file with `-DMOIPUL_MODEL_PARAMETERS='"path"'`. The file also gives `BEST_TRIM_CODE`, the code that the receiver benches would pick, for a testbench to drive on TRIM1 and TRIM0.

| parameter | block run that gives it | tt |
|---|---|---|
| LNA_GAIN_CODEn, LNA_F0_CODEn, LNA_Q_CODEn | AC of the macro from a 50 ohm source, tank voltage over the matched input at each code: the peak, the geometric mean of the -3 dB frequencies, and f0 over the -3 dB bandwidth | 35.7, 4.00 GHz, 4.07 at code 3 |
| LNA_WAKE_DELAY | transient with a tone and EN_LNA rising: the tank envelope's half-way time less ln 2 times Q/(pi f0) | 0.17 ns |
| SQUARER_GAIN, SQUARER_SATURATION | transient with two tone levels (half and all of the -40 dBm echo's peak) and a window without a tone, the nodes loaded with 2 kohm across them | 1.12 mA/V^2, 167 mV |
| CORR_CAPACITANCE, CORR_LEAK_TAU | AC of the nodes' differential admittance, with the memories' hold nodes at the voltages that they hold in a frame: C from the susceptance at 100 MHz, the leak from the conductance at 10 MHz | 62.5 fF, 8.1 ns |
| CORR_START, SQUARER_OFFSET | the receiver's frame with no input (noise-free): the residual at 3 ns and the constant current that takes the leaky nodes from it to their level at 9 ns | 9.2 mV, -0.045 uA |
| HOLD_DELAY | the tone transient: the time that the loaded nodes take to fall to half after INT falls, less their time constant times ln 2 | 0.31 ns |
| HOLD_STEP | the frame with no input: CORR at 11.0 ns less what the offset current and the leak give | -9.6 mV |
| AMP_GAIN, AMP_BANDWIDTH | AC of amp5t driven by a current into the nodes: AMP_OUT over CORR_P - CORR_N at 1 MHz, and its -3 dB frequency | 10.5, 1.40 GHz |
| AMP_LEVEL | the frame with no input: AMP_OUT less the gain times CORR at 11.0 ns | 0.851 V |
| AMP_LOW, AMP_HIGH | DC sweep of amp5t with its comparator, fed from bias_gen, over -0.4 to 0.4 V of differential input | 0.055 V, 1.79 V |
| COMP_OFFSET, COMP_DECISION_TIME | amp5t and the StrongARM: VTH bisection about the static AMP_OUT, and the delay from STB to COMP with 2 mV of overdrive | 1.1 mV, 1.88 ns |
| DECISION_NOISE | the squarer's output noise density across the nodes from .noise at 100 MHz, integrated over the 6 ns window on the leaky nodes and taken to AMP_OUT (an estimate: the input noise, the auto-zero's frozen noise and the hold's kT/C are not in it) | 25.3 mV |

## Model bench

`signoff sim signoff/moipul.toml model --corner tt` runs the block decks at the corner, then the transistor frames (a frame with no input and a -40 dBm echo at 5 ns, noise-free and without the logic, as the receiver benches assemble them), then the model in Icarus on the same frames. It prints every parameter, both integrals (CORR at 9 ns less CORR at 3 ns of the echo frame) and `corr_error_pct`, the size of the model's error against the transistors in percent, with its sign in `corr_error_signed_pct`. It leaves the parameter file in its run folder as `model_parameters.svh`. Any failed run, missing reading or failed Icarus run stops it with no figure. `tclsh tests/model_test.tcl` tests its extraction procedures without a simulator.

| corner | transistors (mV) | model (mV) | corr_error_signed_pct |
|---|---|---|---|
| tt | 32.89 | 31.61 | -3.90 |
| ss_hot | 8.50 | 8.75 | +2.85 |
| ss_cold | 124.38 | 120.01 | -3.51 |
| ff_cold | 75.00 | 72.11 | -3.85 |

The model follows the typical part. On mismatch samples whose integrating nodes start tens of millivolts apart, the transistors' echo integral shrinks and the model does not follow it (see `doc/model_yield.md`), and on one sample the nodes' AC operating point is not found and the bench stops.

## Records

`model/records.tcl` runs the model for records outside CI and writes Markdown and a PNG into `doc/` (the plots need Python's matplotlib).

| command | first | result |
|---|---|---|
| `tclsh model/records.tcl map` | `signoff sim signoff/moipul.toml model --corner tt,ss_hot,ss_cold,ff_cold` | detection against level (-55 to -30 dBm) and echo delay (2 to 8 ns) at each corner: `doc/model_detection.md` |
| `tclsh model/records.tcl yield` | `signoff sim signoff/moipul.toml model --corner tt --samples 8` | 200 parts drawn from the mismatch samples' spread: `doc/model_yield.md` |

Both read the model bench's run folders under `build/signoff/moipul.sim.model/spec/model`, or under a folder given as a second argument.
