# Moipul receiver datasheet

Moipul is an IR-UWB radar receiver hard macro for SKY130 at 1.8 V. It is built for a short-range presence sensor that sends a 4 GHz pulse with a 2 ns triangular envelope at 1 MHz PRF. The receiver listens for the echo in a window that starts at transmit and reports one decision per pulse. Its signal path is on for 17 ns of each microsecond, and the rest of the period costs only its idle current.

The macro is a self-mixing receiver. A cascode LNA drives a centre-tapped LC tank. The LNA is switched on 2 ns after transmit at its cascode gates while its input bias stays on, and its 4 GHz envelope settles within 1 ns. A stacked Gilbert squarer multiplies the tank voltage by itself and integrates the product on its own output nodes from 3 to 9 ns. A five-transistor amplifier turns the differential integral into one voltage (AMP_OUT), and a StrongARM comparator compares it with the threshold pin VTH when the strobe rises at 9 ns. Synchronous logic takes the decision at the next clock edge, pulses DET for one cycle and stretches the decision to 16 cycles on RX_DATA.

You supply the enables, the integration window, the strobe, the threshold and a 100 MHz clock, and you place the two lumped inductors outside the macro.

## Block diagram

```
 off-chip         rx_core: LNA and correlator, drawn                          schematic blocks and logic
RFIN ─[L1]─ RF_G ─ Cblk ─ LNA ═ TANK_P/N ═ squarer ═ CORR_P/N ─ amp5t ─ AMP_OUT ─ StrongARM ─ COMP ─ logic ─ DET
                            ║                                                        │                  └─ RX_DATA
                   [LCT] centre tap on VDD                                          VTH
            EN_LNA, TRIM1:0          EN_RX, EN_LNA, INT, STB    EN_RX               STB       CLK, RST_N, STB
bias_gen (PD) ─ VB_LNA, IB_CORR, IB_AMP, VCM ─> every analog block
```

| block | what it does |
|---|---|
| LNA | Single-ended to differential cascode amplifier into the centre-tapped tank. The 2-bit trim switches MIM capacitors across the tank. EN_LNA switches only the cascode gates, through two inverters. |
| correlator | Stacked current-reuse Gilbert squarer, AC-coupled from the tank. Before INT rises it cancels its own output current with no input, it integrates while INT is high, and after INT falls its current is steered away so that the integral holds through the decision. Between frames its output nodes are held at VCM. |
| amp5t | Differential pair with a mirror load. EN_RX switches its tail. |
| strongarm | Clocked preamplifier and StrongARM latch. The preamplifier starts 0.9 to 1.9 ns after STB rises, once AMP_OUT has settled from the correlator's hold edge, and the latch decides 1.2 to 2.4 ns after STB. The preamplifier's outputs are reset while STB is low. COMP is high when AMP_OUT is above VTH at the latch instant, and low while STB is low. |
| bias_gen | Beta multiplier with start-up and power-down. It feeds every block's reference currents and the common-mode voltage VCM. |
| logic | Takes COMP at the first rising CLK edge at which STB is high, pulses DET and stretches RX_DATA. |

rx_core (the LNA and the correlator) is drawn and is simulated from its extraction. amp5t, strongarm and bias_gen are schematics. The drawn core covers 72526 um².

![rx_core layout](rx_core_layout.png)

## Pins

The analog macro is `moipul_afe`. `moipul_rx` adds the logic and its pins (CLK, RST_N, DET and RX_DATA) and takes COMP inside. Every control input is a CMOS level (0 V low, VDD high). The benches drive each control input through 1 kohm with 100 ps edges.

| pin | direction | level | function |
|---|---|---|---|
| RFIN | input | RF, 50 ohm source | Echo input, through the external L1. It is DC-blocked on chip by a 2 pF MIM, so no DC flows in it. |
| PD | input | CMOS | Power-down when high: every branch is switched off and the LNA's gate is pulled to VSS. |
| EN_RX | input | CMOS | Correlator and amp5t on. |
| EN_LNA | input | CMOS | LNA on (cascode gates at VDD). |
| INT | input | CMOS | Integration window, high while the correlator integrates. |
| STB | input | CMOS | Comparator strobe. The comparator evaluates while STB is high. |
| VTH | input | analog, 0 V to VDD | Threshold, trimmed for each part (section "Trimming"). It carries 1.06 pF of MIM to VSS. The benches drive it through 10 kohm. |
| TRIM0, TRIM1 | input | CMOS | Tank trim code, TRIM1 the more significant bit. A higher code adds capacitance and lowers the tank frequency. |
| CLK | input | CMOS, 100 MHz, 50% duty | Logic clock. |
| RST_N | input | CMOS | Logic reset, active low and asynchronous. Release it away from a rising CLK edge. |
| COMP | output of moipul_afe | CMOS | Comparator decision. |
| DET | output | CMOS | One-cycle pulse for a frame with an echo. |
| RX_DATA | output | CMOS | The decision stretched to 16 clock cycles. |
| VDD | supply | 1.71 to 1.89 V | Supply of every block and the tank's centre tap. |
| VSS | ground | 0 V | Ground and substrate. |

## Operating conditions

| condition | value |
|---|---|
| supply VDD | 1.71 to 1.89 V |
| temperature | -20 to 85 C |
| pulse | 4 GHz carrier with a 2 ns triangular envelope, 1 MHz PRF |
| echo delay | envelope starting 3 to 7 ns after transmit |
| echo level | -40 dBm (3.16 mV peak at a matched input) gives DET at tt, ss_cold and ff_cold, and -20 dBm at 5 ns at all four sign-off corners. At ss_hot only the 7 ns echoes of -40 dBm give DET, and at the 1 us frame spacing there the 3 ns echo is missed. Typical parts at 1.71 V and 85 C and fast parts at 1.89 V and 85 C miss every -40 dBm echo (section "Results"). |
| strong pulse outside the window | -20 dBm at 0 or 10 ns, or no input, gives no DET at the four sign-off corners, on typical parts at 1.71 V and 85 C, on fast parts at 1.89 V and 85 C, and right after a -20 dBm echo at tt at -20 C and 1.89 V and at ss_hot. One of the 8 mismatch samples at tt gives DET in every frame (section "Results"). |
| frame | 17 ns with EN_RX high in each period (section "Frame timing") |

The sign-off corners are:

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical |
| ss_hot | slow | 1.71 V | 85 C | high |
| ss_cold | slow | 1.71 V | -20 C | high |
| ff_cold | fast | 1.89 V | -20 C | low |

The power-down current is checked at 85 C with each corner's process and supply.

### External inductors

The inductors sit outside the drawn core and connect to its pins RF_G (metal3, left edge), TANK_P and TANK_N (metal4, bottom edge). `moipul_afe` includes them, so its input pin is RFIN. The benches model each inductor as a series inductance and resistance for a Q of 10 at 4 GHz, with 20 fF from each terminal to VSS (`spice/inductors.spice`).

| inductor | connects | value | series resistance |
|---|---|---|---|
| L1 | RFIN to RF_G | 8 nH | 20.1 ohm |
| LCT | TANK_P to TANK_N, centre tap on VDD | two halves of 3.7 nH, coupling k = 0.6 | 14.9 ohm per half, for Q = 10 in the differential mode, where each half sees L(1 + k) |

## Frame timing

Each frame is timed from the transmit instant. EN_RX rises 5 ns before transmit and falls 12 ns after it. For the rest of the period the receiver idles, with PD low and every enable low. At 1 MHz PRF that is the rest of the microsecond. The benches repeat frames every 50 ns, starting each frame 5 ns before transmit.

| signal | rises at | falls at | note |
|---|---|---|---|
| EN_RX | -5 ns | 12 ns | correlator and amp5t on |
| EN_LNA | 2 ns | 9.5 ns | LNA on 1 ns before the earliest echo |
| INT | 3 ns | 9 ns | integration window |
| STB | 9 ns | 19 ns | comparator strobe |
| CLK | 5, 15, 25, 35, 45 ns | 10, 20, 30, 40, 50 ns | free-running 100 MHz |
| COMP | 10.56 to 11.81 ns | 19 ns | for a detection, in the frames bench; 11.89 ns at the latest over every receiver bench |
| DET | 15 ns | 25 ns | high only for a frame with an echo |
| RX_DATA | 15 ns | 175 ns | 16 cycles, for a frame with an echo |

```
ns        -5        0   2 3   5       9     12    15      19          25
EN_RX     /‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________________
EN_LNA    ______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________________________________
INT       ________________/‾‾‾‾‾‾‾‾‾‾‾\___________________________________
echo      ________________============____________________________________
STB       ____________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________
CLK       /‾‾‾‾‾‾‾‾‾\_________/‾‾‾‾‾‾‾‾‾\_________/‾‾‾‾‾‾‾‾‾\_________/‾‾‾
COMP      ____________________________xx==================________________
DET       ________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___
RX_DATA   ________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
```

The logic registers COMP at the first rising CLK edge at which STB is high after being low, which is the edge at 15 ns. COMP must therefore be valid 6 ns after the strobe. Neither STB nor COMP passes a synchroniser, so both must be stable at that edge. With this timing STB rises 6 ns before it and COMP settles about 3 ns before it.

## Trimming

Two trims are set for each part: the tank code and the threshold. Set both again whenever the supply or the temperature changes, because a threshold holds only at the supply and temperature where it was found. Set the tank code first, because the threshold depends on the gain.

**Tank code.** Use the code with the highest gain at 4 GHz. The benches find it with an AC run of the four codes, from the matched input to the differential tank voltage. The plot "LNA gain" shows the four codes at tt and the code chosen there.

**Threshold.** Set VTH to the no-echo AMP_OUT at the comparator's latch instant plus a margin of 0.2 V. The margin is the same at every corner. Read AMP_OUT in a frame with no echo, with VTH's decoupling settled, 11.0 ns after transmit, after AMP_OUT has settled from the correlator's hold edge and within about 0.8 ns of the comparator's latch at every corner. The benches read AMP_OUT there with a track-and-hold in the first frame of each run. The plot "Correlator integral" shows the resulting VTH at tt.

AMP_OUT and the tank are not pins. On a part you find the threshold through COMP, as the VTH at which COMP changes in frames with no echo, and the tank code as the code that gives the largest AMP_OUT step for a 4 GHz pulse. Note that a threshold found through COMP includes the comparator's own offset, which the benches' trim leaves out. These on-part searches have not been simulated.

## Power-down and start-up

With PD high every branch is off and the LNA's gate is pulled to VSS. After PD falls, the bias generator starts by itself, and the receiver is specified to detect within 1 us (row ready in the results). It does so at tt and ff_cold. At ss_hot it does so only if you trim VTH again after power-up, and at ss_cold it does not. The power-up bench releases PD after a supply ramp from zero, trims VTH in a frame that ends 1 us later, and then runs an echo frame, a frame with no input and another echo frame.

## Results

Every figure in the schematic and extracted-core columns comes from one run: the clean-clone whole run of commit 8579516, `bash .ci/run` in a fresh clone, which runs `signoff run` on `signoff/rx_core.toml` and `signoff/moipul.toml` at the four corners, with 8 fixed mismatch samples at tt. The model column comes from the model's records (detection map and yield, below), made with the model bench's parameters of the design before, whose comparator decided 0.63 ns after STB at tt; they were not rerun. Each cell gives the worst figure and the corner where it occurs, or says that the row is unmet. Three kinds of simulation are reported apart.

| column | what is simulated |
|---|---|
| schematic | every block as a schematic, with estimated wire loads |
| extracted core | rx_core from its capacitance extraction, with amp5t, strongarm and bias_gen as schematics (they are not drawn) |
| model | the real-number SystemVerilog model |

### Specification rows

| row | requirement | limit | schematic | extracted core | model |
|---|---|---|---|---|---|
| lna_wakeup | 4 GHz envelope within 1 dB of its settled value after EN_LNA rises | at most 1.0 ns | not run | 0.94 ns, ss_hot and ss_cold | not modelled |
| detect | DET on six -40 dBm echo frames at 3, 5 and 7 ns | at least 6 frames | not run | **unmet**, 2 frames at ss_hot (the 3 and 5 ns echoes under VTH); 6 frames at tt, ss_cold and ff_cold. Also 0 frames on typical parts at 1.71 V and 85 C and on fast parts at 1.89 V and 85 C (rows detect_hot_typical and detect_hot_fast, below) | DET at every delay from 3 to 7 ns at tt, ss_cold and ff_cold; **unmet** at ss_hot, where the weakest level detected at every delay is -32.5 dBm |
| detect_mismatch | as detect, 8 mismatch samples at tt | at least 6 frames | not run | **unmet**, 0 frames on six samples, 4 on sample 8 | **unmet**, 146 of 200 drawn parts miss an echo |
| no_false_detect | no DET for -20 dBm at 0 or 10 ns, or for no input | at most 0 frames | not run | 0 frames at tt, ss_hot, ss_cold and ff_cold, and also on hot typical and fast parts and after a -20 dBm echo (rows below) | no DET without input at any corner |
| no_false_detect_mismatch | as no_false_detect, 8 mismatch samples at tt | at most 0 frames | not run | **unmet**, 3 frames on sample 4 | none of 200 drawn parts; the model does not hold the StrongARM's failure at a low input level |
| reject_2g4 | gain at 4 GHz over gain at 2.4 GHz, best code | at least 10 dB | not run | 14.56 dB, ff_cold | not modelled |
| reject_5g5 | gain at 4 GHz over gain at 5.5 GHz, best code | at least 6 dB | not run | 10.96 dB, ff_cold | not modelled |
| s11 | input reflection at 4 GHz | at most -6 dB | not run | -12.87 dB, ss_cold | not modelled |
| energy | analog energy per pulse at 1 MHz PRF, logic excluded, tt | at most 230 pJ | not run | 220.98 pJ, tt | not modelled |
| ready | DET on both echo frames 1 us after PD falls | at least 2 frames | not run | **unmet**, 0 frames at ss_cold. At ss_hot the 2 frames need VTH trimmed again after power-up; with a threshold trimmed in settled operation the echo frames after power-up give no DET. 2 frames at tt and ff_cold | not modelled |
| function_typical | one echo frame gives DET and one silent frame none, tt | at least 2 frames | not run | 2 frames, tt | not modelled |
| lna_stability | decay of the tank's ringing within 2 ns of a current kick | at least 20 dB | not run | 63.62 dB, ss_cold | not modelled |
| bias_startup | reference current 1 us after PD falls, from a supply ramp | at least 1 uA | not run | 2.27 uA, ss_cold | not modelled |
| model_agreement | model's integral at 9 ns against the transistors, 5 ns echo | at most 20% | does not apply | 3.95%, tt (model against the extracted core) | the row compares the two |
| detect_45dbm (stretch) | DET on six -45 dBm echo frames | at least 6 frames | not run | **unmet**, 0 frames, tt and ss_hot | not modelled |
| powerdown_current (stretch) | supply current with PD high, at 85 C | at most 1 uA | not run | **unmet**, 1.50 uA, ff_cold | not modelled |

The logic's rows come from the same run. They have no process corner: the flow times its own slow and fast corners.

| row | requirement | limit | figure |
|---|---|---|---|
| logic_bench | failed checks of the self-checking bench around the model, the 16-cycle stretch included | at most 0 | 0 |
| logic_reset | output bits unknown after reset, in Icarus | at most 0 | 0 |
| flow_setup | worst setup slack of the routed logic, slow and fast corners, 5% derate | at least 0 ns | 0.883 ns |
| flow_hold | worst hold slack, the same corners | at least 0 ns | 0.216 ns |
| flow_route | detailed-routing violations | at most 0 | 0 |

### Further rows of the design

These project rows hold figures that the design's budgets need. A figure in the schematic column comes from a bench that holds no rx_core.

| row | requirement | limit | schematic | extracted core | model |
|---|---|---|---|---|---|
| recovery_after_strong_echo | DET on a -20 dBm echo and on the -40 dBm echo in the next frame | at least 2 frames | not run | **unmet**, 1 frame at ss_hot | not modelled |
| quiet_after_strong_echo | no DET in a silent frame after those two | at most 0 frames | not run | 0 frames at every corner | not modelled |
| no_false_detect_overload_cold | no DET in a silent frame right after a -20 dBm echo, nor for -20 dBm at 0 or 10 ns after it, tt at -20 C and 1.89 V | at most 0 frames | not run | 0 frames | not modelled |
| no_false_detect_overload | as no_false_detect_overload_cold, at ss_hot | at most 0 frames | not run | 0 frames | not modelled |
| detect_hot_typical | as detect, on typical parts at 1.71 V and 85 C | at least 6 frames | not run | **unmet**, 0 frames | not modelled |
| no_false_detect_hot_typical | as no_false_detect, on typical parts at 1.71 V and 85 C | at most 0 frames | not run | 0 frames | not modelled |
| detect_hot_fast | as detect, on fast parts at 1.89 V and 85 C, passives low | at least 6 frames | not run | **unmet**, 0 frames | not modelled |
| no_false_detect_hot_fast | as no_false_detect, on fast parts at 1.89 V and 85 C, passives low | at most 0 frames | not run | 0 frames | not modelled |
| detect_spaced | frames 1 us apart at ss_hot: DET on -40 dBm echoes at 3 and 7 ns, none in a silent frame between them | at least 3 correct frames | not run | **unmet**, 2 frames (the 3 ns echo missed) | not modelled |
| noecho_spread | spread of the no-echo AMP_OUT at the latch instant over a run's frames | at most 10 mV | not run | **unmet**, 11.32 mV, tt | not modelled |
| noecho_spread_mismatch | as noecho_spread, 8 mismatch samples at tt | at most 10 mV | not run | **unmet**, 26.08 mV on sample 2 | not modelled |
| kickback_error | comparator trip point against the threshold, with amp5t and the 10 kohm VTH source | -5 to 5 mV | 3.63 mV, ff_cold | no drawn block | not modelled |
| comparator_offset | sigma of the comparator's input offset, 8 samples at tt | at most 3 mV | **unmet**, 5.03 mV | no drawn block | not modelled |
| auto_zero_step_up | correlator output current left after its offset cancellation, nodes started 0.2 V high | -0.05 to 0.05 uA | **unmet**, 2.151 uA, ss_hot | not run | not modelled |
| auto_zero_step_down | as auto_zero_step_up, nodes started 0.2 V low | -0.05 to 0.05 uA | **unmet**, -1.742 uA, ss_hot | not run | not modelled |

The auto-zero rows simulate the correlator's schematic with the drawn core's wiring as its wire-load estimates.

### Detection map and yield

Both come from the model, with the parameters that the model bench takes from block runs at each corner, and not from the transistors. The records give the commands that made them, every cell and every failing part.

![Detection map from the model](model_detection.png)

The detection map gives AMP_OUT - VTH at the latch instant for -55 to -30 dBm and echo delays of 2 to 8 ns at each corner, each cell one noise-free decision (Detection map from the model, in `doc/`). At -40 dBm the model detects at every delay from 3 to 7 ns at tt, ss_cold and ff_cold. At ss_hot the weakest level detected at every delay is -32.5 dBm, which agrees with the transistors' noise-free deck there (the 3 and 5 ns echoes under VTH at the latch instant).

![Yield from the model](model_yield.png)

The yield record draws 200 parts from the spread that the 8 mismatch samples' block runs show at tt, with the decision noise estimate at each decision (Yield of drawn parts from the model, in `doc/`). 54 of the 200 parts pass, and every failing part misses an echo, because the correlator's mismatch moves the no-echo AMP_OUT towards amp5t's rails. One sample's block run failed and is left out of the spread.

## Plots

Each plot is drawn by `doc/plots/plots.py` from a run of a plot deck in `doc/plots/`, and names that run at its foot. The decks simulate the receiver as its sign-off does (the extracted rx_core with the schematic amp5t, strongarm and bias_gen, the external inductors, and the benches' frame drive), at tt only. `make plots` reruns every deck with `signoff sim doc/plots/plots.toml BENCH --corner tt` and redraws the pictures. The figures on the plots come from the runs that drew them, not from the results run above.

### LNA gain

![LNA gain and input match at the four trim codes](lna_gain.png)

The gain from the matched input to the differential tank at the four trim codes, and the input reflection at the best code, at tt. The legend gives each code's peak frequency. Deck `lna_gain.sp`.

### Wake-up

![LNA wake-up envelope](wake_envelope.png)

The differential tank voltage and its envelope for a continuous -40 dBm 4 GHz tone after EN_LNA rises, at tt. The envelope is the peak over half a carrier period around each 10 ps sample, and the band is 1 dB around the envelope 5 ns after the edge. The deck runs four carrier phases and draws the one that leaves the band last. It biases the LNA from bias_gen, where the sign-off's wake bench uses an ideal reference current, so its figure can differ slightly from the row's. Deck `wake_envelope.sp`.

### Correlator integral

![Correlator integral and decision](corr_integral.png)

CORR_P - CORR_N and AMP_OUT for -40 dBm echoes at 3, 5 and 7 ns and for a frame with no echo, at tt, without noise. The legend gives each frame's integral from 3 to 9 ns. The deck runs a threshold frame with no echo, the three echo frames and a frame with no echo, 50 ns apart, and trims VTH in the first frame. It also prints AMP_OUT - VTH at the latch instant for each frame (`over_vth_*_mv`). Deck `corr_integral.sp`.

### Energy per pulse

![Energy per pulse by block](energy_split.png)

The energy per pulse at 1 MHz PRF by block, at tt, for one frame with a -40 dBm echo at 5 ns. Each bar is the block's energy in the frame above its idle current plus its idle current over the whole microsecond, so the bars add up to the energy row's figure. A zero-volt source in each block's supply splits the current, in a copy of `moipul_afe` (`doc/plots/afe_split.spice`), which the plot tests compare with the original. The drawn core has one supply pin, so the LNA's share is the current through the tank coil's centre tap, and the LNA's cascode drivers count with the correlator. Deck `energy_split.sp`.
