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

RESULTS_TABLE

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
