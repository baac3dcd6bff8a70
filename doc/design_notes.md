# Moipul design notes

These notes describe the receiver's second design: its blocks, the drawn core, where it stands against the revised budgets of the Moipul receiver architecture (its sections "Budgets", "Revision after the first cut" and "Revision after the drawn core"), every design attempt with the figure it gave, and the design failures met on the way with their cause and fix. Block tables come from the committed block benches run with `signoff sim` at the named corner, on the schematic unless they say otherwise; a figure from a scratch run says so. Figures of the locked rows come from the clean-clone run of commit 0c19047, whose figures the run of commit f1edf80 named in the README repeats in every row.

## Blocks

### LNA

The LNA is two common-source devices, M1 and M3 (nfet_01v8, 60/0.15 in 10 fingers, sources on VSS), each under a cascode (M2 and M4, 36/0.15) into one side of the centre-tapped tank. M1 takes the signal through the 2.05 pF MIM DC block Cblk. M3's gate sits on the bias node BIAS, which is decoupled by 1.8 pF (Cby), so M3 carries the same current and the turn-on stays common mode. The input match is a 20 fF MIM (Cmatch, 2.8 um square) that, with M1's gate capacitance, resonates with the 8 nH L1, and a 1.37 kohm poly resistor that gives the real part, both returned to BIAS rather than to VSS. BIAS comes from VB_LNA through 2.4 kohm and is pulled to VSS in power-down. VB_LNA is the gate of a 0.42/0.15 diode in bias_gen at 33 uA/um, so M1 and M3 run at about 2.8 mA each at tt.

EN_LNA drives the cascode gates through two inverters (2/4 and 8/16). A MOS capacitor (Mcomp, nfet 8/0.15) driven from the inverted cascode gate cancels the charge that M1's drain step couples into its gate (see failure 2 below). The tank is the LCT (3.7 nH per half, k = 0.6) loaded by 1.4 kohm of res_high_po (1.41/5.3), with a 2x2 um MIM across it and two switched MIM pairs (2.4 and 3.4 um square per side, switches 5 and 10 um) for the 2-bit trim. There is no feedback capacitor C1: the match's real part comes from the shunt resistor, which keeps the input impedance the same whether the LNA is on or off.

The decision's step-to-noise ratio grows with the square of the tank swing, so the second design raised the LNA gain over the first cut with wider input devices at 2.4 times the current. The drawn tank then carried about 60 fF more per side than the schematic estimate, and the tank was re-centred on the extraction (section "Drawn core"): 3.7 nH halves, a 1.4 kohm load for a loaded Q of about 3, Cmatch 20 fF and Mcomp 8 um.

| figure (lna_ac, extracted core, `signoff sim signoff/moipul.toml lna_ac` at each corner on the design of this section) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| trim code, peak frequency | 3, 4.01 GHz | 2, 4.00 GHz | 2, 3.98 GHz | 3, 4.00 GHz |
| gain at 4 GHz, matched input to tank | 30.9 dB | 30.9 dB | 32.0 dB | 32.4 dB |
| rejection at 2.4 / 5.5 GHz | 15.6 / 12.6 dB | 16.2 / 13.7 dB | 16.0 / 13.7 dB | 14.6 / 11.0 dB |
| S11 at 4 GHz | -15.1 dB | -14.0 dB | -12.9 dB | -13.7 dB |
| M1 drain current | 2.84 mA | 2.82 mA | 2.85 mA | 4.03 mA |

The wake-up on the extracted core is 0.93 to 0.94 ns at every corner (wake, longest of four carrier phases; README results).

### Correlator

The correlator is drawn in five sheets: `correlator` joins `correlator_squarer`, `correlator_bias`, `correlator_phase` and two instances of `correlator_memory` by wires.

The squarer is an NMOS Gilbert quad under a PMOS quad that carries the same current. From the bottom: NMOS tail (lvt 36/0.5, about 90 uA at tt), NMOS pair and quad drawn as two interleaved halves (lvt 2/0.15 each, A and B), NMOS cascodes (lvt 12/0.5); above the output nodes the PMOS cascodes (lvt 20/0.5), PMOS quad (4 x 8/0.15), PMOS pair (16/0.15) and PMOS tail (212/0.15, 8.2 times the common-mode diode). The gates are AC-coupled from the tank by MIM capacitors (162 fF to the NMOS gates, 72 fF to the PMOS gates) and biased through poly resistors from a ladder on IB_CORR. The output current integrates on CORR_P and CORR_N themselves, with no integrating capacitor; a 2.7 um MIM on CORR_N (C16) balances CORR_P's longer wiring in the drawn core.

Three changes of this design come from the drawn core (section "Drawn core"):

- The NMOS pair and quad are two halves with inner nodes of their own (NS1A, NS2A, NS1B, NS2B), so that each inner node joins three neighbouring devices and the quad stays common-centroid in one row.
- The tails carry twice the first cut's current. The inner nodes' pole is the quad's transconductance over the node's capacitance. In scratch runs of the quick deck's noise-free frames on an extraction of the regrouped layout at tt, the echo frame's integral at 9 ns stood 1.5 mV above the silent frame's with the first cut's tails and 42 mV above it with both tails doubled in the extracted netlist. The current costs about 3 pJ a pulse.
- The common-mode loop got the range to balance the doubled tails: its sense pair's tail carries a large share of the diode current, so that the PMOS tail can move by about +-25% around its centre against +-14% before. With the old split the nodes ran to 1.4 V on the extracted core.
- The common-mode loop runs in idle too. With its sense tail and fixed share switched by EN_RX, VBP_T rose to 1.19 V between frames and the loop took most of the auto-zero to pull it back to about 1.01 V through a few uA into about 400 fF; meanwhile the NMOS squarer sank more than the PMOS tail gave, each node fell to 0.35 V (the memory can only sink) and the common mode then rose and rang through the integration (corr_az at tt: 111 mV of common-mode spread over the silent frames, 4.7 uA of common-mode drift). In idle the idle switches hold both outputs at VCM, so the loop keeps VBP_T at its level for the next frame. Its sense gain is halved (sense tail 3.2/0.5, pair 1/0.5 against 2/0.5, the fixed share 3.2/0.5 and 1.6/0.5), which keeps it damped against the memories; the tail and share switches are gone. The idle current rises by about 16 uA (63.7 uA at tt) and the energy per pulse from 187.9 to 221.1 pJ, under its 230 pJ.
- The idle presets (output to VCM, memory gate to VCM) have lvt NMOS halves and the output preset is 1 um. With 0.42 um standard-threshold devices they hardly conducted at mid-rail at ss_cold, and once the nodes stopped collapsing at each frame start, what an echo left on them reached the next frame (corr_az at ss_cold: 42.9 mV of no-echo spread against 2.7 mV now).

Each output node has a current-memory cell: an NMOS (2/0.5) that is diode-connected to its node through a minimum transmission gate during auto-zero and then holds its gate on a 2x2 um MIM. This nulls each node's net current, differential and common mode together. The phases are derived inside the cell with transistor gates:

| phase | condition | time in the frame |
|---|---|---|
| auto-zero | EN_RX and not (EN_LNA or INT or STB) | -5 to 2 ns |
| reset to VCM | EN_LNA and not (STB or INT or delayed INT) | 2 to 3 ns |
| integrate | INT | 3 to 9 ns |
| hold (squarer current steered to VCM) | STB and not INT | from 9.4 ns, the hold gate's delay |

The hold gate (LINK) drives 155 fF of drawn wiring and the steering switches of both squarer halves and both memories. With the first cut's 3/0.15 NAND it fell at 9.84 ns on the extracted core, after EN_LNA had fallen at 9.59 ns, so the squarer integrated the LNA's turn-off and the comparator, which latches at 9.62 ns, saw it. The NAND is now 12/0.15 and the inverter 6/12; LINK falls at 9.38 ns at tt and 9.42 ns at ss_hot.

| figure (corr_az, correlator schematic with the drawn core's wire loads, 40 mV tank peak, clean-clone run of commit ae1102b) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| common-mode residual after a 0.2 V start, both nodes up / down | 0.99 / -0.02 uA | 2.15 / -1.74 uA | 0.85 / -0.93 uA | 0.41 / -0.29 uA |
| differential residual after a 0.2 V start, one node up / down | -3.38 / +3.41 uA | -3.21 / +3.30 uA | -2.73 / +2.87 uA | -3.36 / +3.33 uA |
| spread of the no-echo integral at 9 ns over five frames | 0.32 mV | 0.58 mV | 2.66 mV | 0.18 mV |
| spread of the common mode at 9 ns over the same frames | 3.0 mV | 4.5 mV | 10.0 mV | 1.3 mV |
| integral after a 1 V tank echo, next frame | 0.32 mV | -2.8 mV | 1.0 mV | 0.68 mV |
| common mode at 9 ns | 0.908 V | 0.853 V | 0.835 V | 0.907 V |
| integrating node capacitance | 124 fF | 133 fF | 115 fF | 130 fF |

With the loop off in idle (the previous design) the common-mode spread was 111 mV at tt, and the common-mode residuals -0.87 to 6.64 uA; the differential residuals were 0.02 to 0.32 uA only because the collapse to 0.35 V erased any differential start; now a node that starts 0.2 V off slews back at the memory's standing current, about 6 uA.

### amp5t

An NMOS lvt pair (6/0.16) with a PMOS lvt mirror load (8/0.35) and a tail of 160 times the IB_AMP reference (tail 160/0.5 with its source on VSS, reference 1/0.5). EN_RX switches the tail on its drain side, between TAIL and the tail device, with a matching switch in the reference's drain, so that IB_AMP does not step between frames. It draws about 0.35 mA at tt with EN_RX high.

| figure (kickback bench, schematic) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| gain, comparator load included | 20.1 dB | 21.3 dB | 22.1 dB | 18.6 dB |
| -3 dB bandwidth | 1.71 GHz | 1.16 GHz | 1.22 GHz | 2.25 GHz |
| AMP_OUT with both inputs at VCM | 0.898 V | 0.850 V | 0.805 V | 1.033 V |

### StrongARM comparator

A clocked preamplifier (pair 4/0.3, cascodes with their gates at VDD, lvt diode loads, 55 uA only while it is on) drives a StrongARM latch. The strobe input is a long-channel inverter (nfet 0.42/4), whose slow fall starts the preamplifier 0.9 to 1.9 ns after STB, after the correlator's hold edge (LINK falls 0.4 to 0.55 ns after STB) and after AMP_OUT has settled from it. Three more inverters make the latch clock lag the preamplifier's enable by 0.3 to 0.6 ns. Two pfets (1/0.15) hold PRE_A and PRE_T at VDD while the preamplifier is off, so every decision starts from the same state. Two capacitor-connected nfets (1.15/0.3) on AMP_OUT and VTH return the charge that the preamplifier pair draws when it turns on, which holds the systematic kickback error within 5 mV. COMP is an inverter output and is low while STB is low. VTH carries 1.06 pF of MIM to VSS.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| preamplifier enable after STB (scratch runs, see below) | 1.29 ns | 1.86 ns | 1.46 ns | 0.90 ns |
| latch clock after STB (scratch runs) | 1.72 ns | 2.43 ns | 2.01 ns | 1.22 ns |
| decision time after STB, 5 mV overdrive (kickback bench) | 1.87 ns | 2.64 ns | 2.23 ns | 1.35 ns |
| kickback error (kickback bench) | +0.80 mV | -1.14 mV | +1.32 mV | +3.63 mV |

The timing rows come from scratch runs of the comparator with amp5t and bias_gen, STB through 1 kohm with a 100 ps edge, on signoff's corner headers; the decks are not committed. The decision times and kickback figures come from the kickback bench in the clean-clone run of commit 8579516. In the receiver the strobe reaches the comparator with a slower edge, and the latch instants there are about 0.2 ns later: in the frames bench of the same run COMP rises at 11.08 ns after transmit at tt and 11.81 ns at ss_hot. The input offset over 8 samples at tt is in the README's results.

The comparator's input range has a low end. In attempt 4 of section "Detection at ss_hot" the spaced bench put AMP_OUT at 0.53 to 0.59 V with VTH at 0.73 V, and the comparator gave DET in every frame. The no-echo AMP_OUT of the sign-off corners lies between 0.70 and 0.88 V, and the low mismatch samples (0.18 to 0.25 V) lie under that end.

### bias_gen

A beta multiplier at about 2.75 uA per branch with a 22 um res_high_po resistor, a start-up circuit (weak high-Vt pull-up stack, lvt sense device and a kick device that pulls the PMOS mirror gates low) and a PD switch on every branch. One-unit mirrors (2/1) source IB_AMP (2.76 uA) and a four-unit mirror IB_CORR. A five-unit mirror (10/1 in 5 fingers, 13.8 uA) feeds the VB_LNA diode, an nfet 0.42/0.15 at 33 uA/um, which is the current density of the LNA's input devices. VCM is held by an always-on buffer (about 6.5 uA): an lvt pair (2/1) with a mirror load drives a PMOS source (10/1) against a 5 uA sink, Miller-compensated by 20 um of res_high_po and a 0.3 pF MIM, on 1 pF of MIM. It follows VREF, the mid-point of a 1.4 uA divider of 2 x 640 um res_high_po, filtered by a 10 x 10 um MIM. The buffer keeps the charge that the correlator dumps into VCM in each frame from building up over a frame train, which the first cut's resistive divider (2 x 150 kohm) allowed: it drifted by +12, +9 and +6.5 mV in successive frames.

The table comes from the energy bench and from a bias repeatability bench that ran four frames from idle (echo, none, -20 dBm at 5 ns, none) and compared the bias outputs at each frame's start, both on the schematic at tt, before the drawn core and the common-mode loop's idle current (63.7 uA of idle current now, README results). No row read the repeatability bench, so it was removed with the bench repairs that came with the model, and these figures are not rerun.

| figure (schematic, tt, before the drawn core) | value |
|---|---|
| idle current of the macro, EN_RX and EN_LNA low | 48 uA |
| VCM, VB_LNA change between frame starts | 27.8 mV, 0.37 mV |
| IB_CORR, IB_AMP change between frame starts | 0.097 %, 0.027 % |
| VCM excursion within a frame | 69 mV |

With the first-cut LNA current the buffer held VCM to 2.9 mV between frame starts (46 mV within a frame); the stronger LNA of this design brings more charge into VCM, and the buffer does not return it within the frame.

## Drawn core

rx_core (the LNA and the correlator) is drawn by `layout/rx_core.tcl` in Magic from the kit's device generators, in rows with a channel of metal3 tracks above each row; the layout guide beside the script describes it. It is DRC clean in KLayout's deck and Magic's full rules and matches the schematic in LVS. The receiver sign-off simulates its capacitance extraction in place of the lna and correlator schematics.

The first drawn core detected nothing. To find why, scratch runs of the quick deck's noise-free frames at tt took the extracted netlist and removed, or turned into capacitance to ground, the wiring capacitors of one group of nets at a time (a scratch script over the extraction; not committed). They showed four causes, in this order of weight, none of them the coupling of one net to another alone:

| cause | what the scratch runs showed | what this design does |
|---|---|---|
| the NMOS squarer's inner nodes NS1 and NS2 (11 fF of wiring each) | with the LNA's wiring alone the echo frame integrated 72.6 mV; adding the wiring of NS1 and NS2 took it to 40 mV, of CORR to 31 mV, of the PMOS inner nodes to 59 mV; the gates' 23 to 33 fF cost nothing | halves with local inner nodes (8 to 10 fF each, for half the devices) and both tails doubled |
| the common-mode loop's range | with doubled tails the nodes ran to 1.25 to 1.4 V, or to 0.55 V with the PMOS tail re-ratioed: the loop could move the PMOS tail by +-14% only | sense-pair tail carries most of the diode current (+-57%) |
| unequal capacitance on CORR_P and CORR_N (56.7 and 42.9 fF) | the common mode moves during the frame, and on unequal capacitance that becomes a differential drift: -33 mV by 9 ns in a silent frame; 15 fF of ideal capacitance on CORR_N took it to -6 mV | C16, a 2.7 um MIM on CORR_N |
| edges coupled onto one CORR node only | EN_LNA's spine coupled 2.5 fF to CORR_N, so its fall at 9.59 ns kicked CORR_N while the comparator decided; LINK reached CORR_P through 1 fF more than CORR_N | EN_LNA's spine moved left of the squarer's gate feeds with the phase logic beside it; LINK driven hard enough to fall before EN_LNA |

The layout now groups the rows around the integrating nodes: squarer_n, squarer_p, the two memories and the common-mode sense pair sit in adjacent rows with the phase logic above them; CORR_N and CORR_P run on spines at the two ends of those rows, beside their steering devices, and each memory's hold node MG on a short spine of its own, away from the switching nets (its coupling to ZERO, IDLE and their complements fell from 7 to 9 fF to under 1 fF). The extraction of this layout (signoff extract, the layout as committed):

| net | schematic estimate | first drawn core | this drawn core |
|---|---|---|---|
| TANK_P, TANK_N | 10 fF | 69, 67 fF | 69, 67 fF |
| CORR_P, CORR_N | 2 fF | 92, 103 fF | 57, 43 fF (and C16 on CORR_N) |
| NMOS inner nodes | 2 fF | 11, 11 fF (NS1, NS2) | 8 to 10 fF (four half nodes) |
| NA, NB / PA, PB | 2 fF | 14, 14 / 18, 18 fF | 23, 24 / 18, 18 fF |
| squarer gates | 10 fF | 23 to 33 fF | 30 to 37 fF |
| NTAIL, PTAIL | 2 fF | 20, 35 fF | 25, 35 fF |
| memory hold nodes MG | 2 fF | 48, 37 fF, 7 to 9 fF of it to each of ZERO, IDLE and their complements | 16, 14 fF |
| LINK (hold gate) | 2 fF | 113 fF | 155 fF |
| whole core | | 2943 fF | 3334 fF |

The drawn tank carries about 60 fF more than the schematic on each side. The LNA was re-centred for it: the tank halves went from 5.5 to 3.7 nH, the load from 3.0 to 1.4 kohm, Cmatch from 63 to 20 fF and Mcomp from 10.8 to 8 um. On the extracted core the gain at 4 GHz is 30.8 dB at tt (trim code 3) and the wake-up 0.93 to 0.94 ns at every corner.

Attempts on the extracted wake-up at ss_hot (wake, longest of four carrier phases):

| attempt | change | settle_ns |
|---|---|---|
| 1 | tank re-centred, Mcomp 10.8 um, load 2.0 kohm | 1.13 |
| 2 | Mcomp 8 um | 1.00 |
| 3 | Mcomp 8 um, load 1.4 kohm (loaded Q about 3) | 0.93 |

Wider Mcomp (13.5 and 16 um) gave 1.38 ns, narrower (5.5 um) 1.12 ns: the compensation trades the 90 and 270 degree carrier phases against each other.

## Decision noise and the threshold margin

The squarer's output current noise is 2.9 to 3.0 pA/rtHz across CORR at tt (.noise with the nodes integrating), and the input noise 1.45 to 1.6 nV/rtHz at RFIN. The benches inject both as seeded white noise on a time grid, the squarer's through the auto-zero too, so the memory freezes its share of the noise as the circuit would. The hold capacitors' kT/C is not injected yet (`hold_ktc_amps` is zero in the runner). The frames bench prints the noise at AMP_OUT at the latch instant as the deviation, over its nine frames, of the noisy run's AMP_OUT less the noise-free run's; this is an estimate from injected noise, within about 25% with nine frames.

With the tank swing of this design the schematic core gave, in a frames run on the schematic while the benches of commit 360b17d were written (0.03 V margin, 19.46 ps medium grid, before the drawn core):

| corner | noise at AMP_OUT | weakest step | step-to-noise | DET on echoes, false frames (0.03 V margin) |
|---|---|---|---|---|
| tt | 45.5 mV | 550 mV | 12.1 | 6, 2 |
| ss_hot | 40.3 mV | 358 mV | 8.9 | 6, 0 |
| ss_cold | 54.5 mV | 385 mV | 7.1 | 6, 2 |
| ff_cold | 31.5 mV | 662 mV | 21.0 | 6, 2 |

The latch instant is taken as 11.0 ns after transmit. The correlator's hold edge (LINK falls 0.4 to 0.55 ns after STB on the extracted core) moves AMP_OUT by about -110 mV at ff_cold and -155 to -175 mV at the other corners, and AMP_OUT is back within about 5 mV of its held level 0.6 to 1.1 ns later (scratch copies of the quick and overload decks at each corner, with ngbehavior=hsa, not committed). The comparator's preamplifier starts after that and its latch 1.2 to 2.4 ns after STB, so the decision reads the held level, and the bench's threshold trim reads AMP_OUT at 11.0 ns, within about 0.8 ns of every corner's latch, as a trim by the comparator itself would. The budget figures (echo_over_vth, quiet_under_vth, the spread and the steps) are read there too. With the first cut's 9.1 ns the trim read AMP_OUT before the hold edge: on the extracted core a silent frame after a strong echo gave DET with AMP_OUT 107 mV under VTH at 9.1 ns, because AMP_OUT crossed VTH before the latch (recovery at tt). The comparator that followed latched 0.5 to 0.8 ns after STB, while AMP_OUT still fell from the hold edge, and its preamplifier kept the previous decision's imbalance; the failures table has what that cost.

The margin was then set from the allocation: 3 sigma of the comparator offset (3 x 4.8 mV), the spread (10 mV), the kickback error (5 mV) and 3.7 sigma of about 45 mV of noise make about 195 mV, so the margin is 0.2 V for every corner. With it the schematic core gave 6 of 6 echoes and no false frame at tt (frames at tt on the schematic, the benches as committed in 360b17d).

## Benches and CPU time

The first cut's noise sources set a breakpoint every 10 ps over the whole run. The runner writes the noise samples on a grid of its own: 9.73 ps steps from 0.2 ns before an echo to 0.2 ns after it, 38.92 ps while the LNA is on (1.8 to 9.6 ns), 97.3 ps through the auto-zero (-5 to 1.8 ns), and none between frames. The input noise is scaled up by (x/sin x)^2, with x = pi f dt at 4 GHz, because linear interpolation between samples lowers its density there. The previous design showed on the schematic core that this grid leaves the noise-free frames as they were with a 9.73 ps grid everywhere (133.34 against 133.26 mV of integral, quick deck at tt), and that a 19.46 ps fine step lowers the integral by 1.1%.

This design cut the CPU time of the receiver decks three ways, each checked on the extracted core at tt:

| change | steps (rows) | figures |
|---|---|---|
| noise through a behavioural source's pwl() of time instead of a PWL source, so that no sample is a breakpoint | quick counting deck 6633 to 3382; frames counting deck 26461 to 12571 | echo integral 49.63 to 49.69 mV, same DET; frames at tt: noise at AMP_OUT 19.4 to 17.9 mV (an estimate over nine frames), same DET and budget figures |
| decks without noise carry no grid at all and run at reltol 2e-4 | frames noise-free deck 22742 to 8615 | at the default reltol the 5 ns echo's integral came out 14% low (39.5 against 46.1 mV with a 10 ps step cap); at 2e-4 it gave 46.10 mV |
| a mismatch sample's noise-free deck stops after the first silent frame, the only figure a sampled row reads from it being the no-echo spread | 10 frames to 2 | the spread covers the same frames (threshold and first silent frame) |

The block and power benches were trimmed in the same way, each compared with its previous figures where the table says:

| bench | change | CPU | figures |
|---|---|---|---|
| search deck of every receiver bench | trim inputs altered in place instead of re-parsing the deck for each code; parsed twice instead of six times | about a quarter | same trim code, gain, noise densities (quick at tt) |
| pd_leak | static inputs, through the frame drive's impedances, in place of the frame drive, whose clock set a breakpoint every 5 ns | 7713 to 208 steps | 0.16602 and 1.5042 uA at tt and ff_cold, as before |
| powerup | 5 ns step cap in the microsecond before the frames, where there is no RF | not measured on its own | same DET counts and reference current at the four corners |
| corr_az | 25 ps step cap in place of 10 ps (20 ps stopped with "timestep too small" at 100 ns) | 115 to 50 s at tt | at tt: residuals within 0.1%; echo integrals 3% lower (4.28 against 4.41 mV for the 3 ns echo) |
| lna_stab | 2 ps step in place of 1 ps | 98 to 81 s over four corners | decay within 0.04 dB |
| quick | no noise-free deck; its row reads only the DET counts | the noise-free deck took 46 of its 110 s | the counting deck is unchanged |

Reltol 2e-4 in the counting deck gave the same figures with 30% more steps, so that deck keeps the default. A coarser noise grid (19.46 and 77.84 ps) saved 9% of the counting deck's steps and moved the noise estimate by 20%, reltol 4e-4 in the noise-free deck moved the 7 ns echo's step from 456 to 315 mV, a 10 ps cap in the wake bench moved ss_cold's settling from 0.94 to 1.00 ns, and the bench clock's edges cost 6% of the counting deck's steps; none of these was kept. Running the sign-off four jobs at a time instead of eight left its CPU time where it was (109 against 108 minutes) and took 29 minutes instead of 16. The KLU solver lost the initial timepoint on an earlier extraction, so the receiver decks keep the default solver. corr_az, which runs the correlator schematic alone, sets KLU.

The search deck's operating point (LNA and correlator on) failed in ngspice's HSPICE-compatible mode on some extractions and fell back to a transient operating point with EN_LNA at its time-zero value, so the trim search saw an LNA that was off (gain 0.15 where it is 35.8) and sized the noise 36 times too large. The memories' hold nodes float in DC once the auto-zero ends; the search deck now ties each to VCM through 1 Gohm, the level it holds in a frame (a noise current far below the squarer's), and the runner refuses any deck whose log shows that source stepping failed.

This design cut the whole run's CPU time in two ways. The measurements below are scratch runs of copies of the tt decks that the clean-clone run of commit cd66196 left (design of that commit, extracted core, signoff's ngspice start-up file), run with ngspice outside signoff and timed; they are not committed.

- `make test` runs signoff with at most six simulations at once. One frames counting deck (tt, extracted core) took 136 s of CPU alone, 145 s with four copies running, 148 s with six and 183 s with eight: at eight the runs slow one another by a quarter, for 7% more throughput than six.
- The power-up counting deck no longer sets reltol 2e-4. The logic's XSPICE devices hold trtol at 1 in every deck that carries the logic ("Reducing trtol to 1 for xspice 'A' devices"), which follows the tone as closely as reltol 2e-4 does in the decks without the logic. The deck took 62 against 92 s at tt, with the same DET counts and the 5 ns integral within 0.9% (49.22 against 49.66 mV).

Tried and not kept: the KLU solver took 22% off the frames counting deck at tt, but stopped with "timestep too small" in every noise-free deck tried (budget and power-up decks at tt, 9.8 to 10.1 ns after the threshold frame's transmit) and in the counting decks of frames45 at tt and frames at ss_cold; `set xtrtol=2` (trtol 2 in place of 1 in the counting deck) saved 11% and `xtrtol=3` 24%, but the latter lowered the echo integrals by up to 9%.

Where the time went before this design (the README's run, sums of run times): frames 61 of 111 CPU minutes, of which the counting decks are about two thirds; frames45 11, powerup 9, wake 10 over the two configurations, recovery 6. Four clean-clone runs of nearly the same benches took 108, 109, 117 and 111 CPU minutes, so the whole run stays over the 100-minute limit by 8 to 17%. What is left to cut is in the counting decks: the bench clock's edges (6% of their steps), the squarer noise through the early auto-zero, and the extraction's parallel fingers (15% when merged, but the merged netlist moved the figures).

### Step cap of the noise-free decks

When CLK moved by half a period (COMP taken at 15 ns, design review H4), the frames bench at tt (`signoff sim signoff/moipul.toml frames --corner tt`, 1 ns step cap in every deck) gave the 7 ns echo at 0 degrees an integral of 21.5 mV in its noise-free deck, against 35.2 mV at 90 degrees and 39.0 mV in the counting deck. step_7ns_mv fell from 411 to 318 mV, and the noise estimate, which compares the two decks frame by frame, rose from 14 to 43 mV. CLK drives only the logic, which the noise-free deck does not hold. That deck has no noise grid, and its steps of up to 1 ns stepped over the 4 GHz tone in a way that depends on where the breakpoints fall. With a 100 ps cap the clean-clone run of commit e40efa6 gave 44.1 and 44.4 mV for the two 7 ns frames.

The counting decks keep the 1 ns cap, because the noise grid holds their steps while RF is present. Their frames at tt moved by at most 12 mV at AMP_OUT between the two caps (the same seed, the `signoff sim` run above against the clean-clone run), while the 100 ps cap cost frames45's counting deck about 46 s a run. The power-up deck has no noise and crosses a microsecond before its frames. It keeps a 5 ns cap and gets a breakpoint grid of 97.3 ps steps over each frame's active part (-5 to 12 ns, a PWL source into 1 Mohm). At tt its frames came within 4 mV at AMP_OUT of a run with the 100 ps cap throughout, in 92 s of CPU against 185 s (62 s with the 5 ns cap and no grid), in `signoff sim` runs of the power-up bench.

Scratch copies of these decks run with ngspice outside signoff read the no-echo AMP_OUT 64 mV higher (0.814 against 0.750 V at tt), because they ran without signoff's ngspice start-up file (`set ngbehavior=hsa` among others). Their figures are not used here.

The extracted core (377 devices and 1631 capacitors) costs about twice the CPU of the schematic core per step: the same quick deck took 25 s against 12 s, with the same number of steps. Merging parallel fingers in the extraction (Magic's ext2spice merge) saved 15% and moved the figures, so the sign-off keeps signoff's own extraction.

## Budgets

This design stands against the revised budgets of the receiver architecture as follows. Receiver figures come from the clean-clone run of commit 0c19047 (extracted core), which the run of commit f1edf80 named in the README repeats, block figures from the block benches. Where the earlier run of commit baa3a61 (the same circuits, CLK 5 ns earlier, 1 ns steps in every deck) differs, its figure is given for comparison.

| budget | plan | this design | status |
|---|---|---|---|
| LNA gain at the best code, tt / floor | 22 dB / 19 dB, more as the step-to-noise ratio needs | 30.9 dB at tt on the extracted core | met |
| LNA current | at most 9 mA | 5.5 mA at tt, 8.1 mA at ff_cold (both sides) | met |
| step-to-noise ratio of the weakest echo | about 10 at every corner | 20.0 at tt, 9.1 at ss_hot, 25.9 at ss_cold, 48.1 at ff_cold (frames, extracted core; 21.0, 8.8, 25.8, 17.3 in the run of baa3a61) | missed at ss_hot |
| comparator step of the weakest echo, floor | 80 mV | 298, 75.1, 541, 497 mV at tt, ss_hot, ss_cold, ff_cold (the 3 ns echo) | missed at ss_hot |
| droop of the 3 ns echo | at most 15% | 57% at tt, 99% at ss_hot, -44% at ss_cold, 37% at ff_cold (frames, extracted core) | missed |
| spread of the no-echo AMP_OUT | at most 10 mV | 9.7, 0.46, 16.4, 11.0 mV at tt, ss_hot, ss_cold, ff_cold, 1.3 to 27.6 mV over mismatch (extracted core; 10.0 mV at tt in the run of baa3a61) | met at tt, ss_hot and on 6 of 8 samples |
| comparator offset sigma | at most 3 mV | 4.8 mV | missed |
| systematic kickback error | at most 5 mV | -3.9 to +3.2 mV | met |
| amp5t gain and bandwidth, floor | 18 dB, 1 GHz | 18.6 dB at ff_cold, 1.16 GHz at ss_hot | met |
| squarer residual after auto-zero | at most 0.05 uA | common mode -1.74 to 2.15 uA (-0.02 uA met at tt, step down), differential -3.4 to 3.4 uA (corr_az, drawn wire loads) | missed |
| idle current | at most 15 uA | 63.7 uA at tt, about 16 uA of it the common-mode loop, which now runs in idle | missed |
| energy per pulse | at most 230 pJ | 221.1 pJ at tt (energy bench, extracted core) | met |
| COMP valid before the CLK edge that takes it | 2 ns to spare at every corner | COMP rises 9.60 to 9.96 ns after transmit in the frames bench, 10.66 ns at the latest (power-up bench, ss_cold), against the edge at 15 ns | met |

Attempts on the receiver's rows on the drawn core, in this design (frames at the four corners, extracted core):

| attempt | change | detect (tt, ss_hot, ss_cold, ff_cold) | false frames |
|---|---|---|---|
| 1, first drawn core (commit cdadedd) | rows and channels, squarer as in the schematic | 0, 0, 0, 0 | 0, 0, 0, 0 |
| 2 | rows regrouped round short CORR spines, squarer halves, tails doubled, common-mode loop with range, C16 | 6, 6, 4, 6 | 1, 3, 0, 0 |
| 3 | hold gate sized for its wiring, EN_LNA's spine at the left edge | 6, 0, 0, 6 | 0, 0, 0, 0 |
| 4 | trim and latch figures at 9.9 ns | 6, 4, 6, 6 | 0, 0, 0, 0 |
| 5 | EN_LNA's spine beside the phase logic, noise through pwl() (the run of d2ff010) | 6, 6, 6, 6 | 0, 0, 0, 0 |
| 6 | output switches three times wider, for the stack's headroom at ss_hot | 6, 6, 4, 6 | 2, 2, 0, 0 |

Attempts 2 to 4 and 6 were `signoff sim` runs of the frames bench at the four corners. In attempt 3 the comparator decided after the hold edge while the trim read AMP_OUT before it. Attempt 6 was taken back: the wider switches' wiring raised CORR to 79 and 63 fF, and the drift became false frames.

Attempts on the other missed budgets in this design:

- Step-to-noise ratio. Attempt 1 (first cut): squarer current, limited by moderate inversion. Attempt 2: tank swing, +8.5 dB of LNA gain. Attempt 3, the drawn tank: its 60 fF per side took the halves back to 3.7 nH and the gain to 30.8 dB at tt. Attempt 4, the drawn squarer: halves and doubled tails; the ratio is now 8.6 to 34.6.
- Comparator offset. Attempt 1 (first cut): pair 6 um or L 0.4 um. Attempt 2: pair 8/0.5 (2.97 mV, but amp5t fell to 0.887 GHz at ss_hot and the latch missed 0.9 ns). Attempt 3: latch inputs 6/0.3 (2.85 mV), pair 12/0.5 (3.08 mV), weaker loads 2/0.7 (2.49 mV, slow at ss_cold away from 0.9 V), a constant-current tail (1.10 ns at ss_cold), pair 6/0.4 with 2/0.7 loads (3.06 mV, kickback -17 to -24 mV), larger charge-return devices (kickback +3.9 to +6.2 mV, 0.88 GHz). The first-cut comparator was kept.
- Idle current. Attempt 1: IB_AMP from 10 to 2.76 uA, the VCM divider from 6 to 1.4 uA with a buffer, the VB_LNA reference from 20 to 2.76 uA (37 uA in all). Attempt 2: the VB_LNA reference had to return to the LNA's current density (13.8 uA), because the LNA's input devices mirror it; 48 uA.
- Auto-zero residual, this design (corr_az at the four corners unless stated; the attempts that changed the phase logic or the memories were also run in the receiver at tt with its 8 samples, on an extraction of a layout redrawn for them):

  | attempt | change | common-mode residual, step up / down | receiver at tt |
  |---|---|---|---|
  | 1 | common-mode loop in idle, sense gain halved, auto-zero switch 0.84 um | 1.05 / -0.20 uA at tt, 2.65 / -1.79 uA at ss_hot; differential -3.3 / +3.4 uA; a silent frame after a strong echo -41 mV at ss_cold | not run |
  | 2 | 1, and RESET waits for ZERO (ZERO in place of EN_LNA_B in its NOR, so that it also runs in idle), ZERO's drivers 2 to 4 um, lvt idle and reset switches, EN_LNA at 1 ns | -0.52 to 0.48 / -0.53 to 0.36 uA; differential within 0.16 uA, 0.9 uA at ff_cold | spread 10.1 mV; on the samples the integration started -61 to +136 mV off, the 2 um reset unfinished at INT; detect_mismatch missed on 4 samples |
  | 3 | 2 with a 6 um reset, a 12 um stack in RESET's NOR and memories three times larger (lvt pair 4/0.5, tail 15/0.5) | the common mode fell to 0.81 to 0.85 V at the slow corners | spread 23.1 mV; the search deck's operating point failed on 5 of 8 samples |
  | 4 | 2 with a 6 um reset and a 12 um stack, ZERO from one 4-input NOR (EN_RX_B, EN_LNA, INT, STB) that opens 0.13 ns after EN_LNA, RESET after EN_LNA only as in the first cut, the search deck with INT high | 0.37 to 1.66 / 0.09 to 1.15 uA; differential -5.1 / +5.1 uA at tt | spread 42.6 mV; the samples drifted -57 to +465 mV during the integration; detect_mismatch missed on 5 samples |
  | 5 | 1 without the wider auto-zero switch; the search deck with INT high (clean-clone run of commit aa44c79) | 0.29 to 2.39 / -2.05 to -0.04 uA; differential -2.0 to -3.6 uA | spread 9.85, 4.08, 44.7, 11.1 mV at the four corners, 5.5 to 117 mV over the samples; detect_mismatch met on all 8 samples; 2 or 3 false frames on every sample |
  | 6, kept | 5 with lvt idle presets, the output preset 1 um (clean-clone run of commit ae1102b) | 0.41 to 2.15 / -1.74 to -0.02 uA; differential -2.7 to -3.4 uA | spread 10.0, 0.43, 16.7, 11.0 mV, 1.4 to 27.8 mV over the samples; detect_mismatch missed on samples 1, 2 and 5 (no-echo AMP_OUT 1.28 to 1.79 V); false frames on samples 3, 4, 6 and 7 |

  Attempts 2 to 5 were taken back or built on. What they showed is in the section "Auto-zero: what this design's attempts showed".
- Auto-zero residual, previous design. Thirteen sizings of the memory on the correlator schematic (memory pair 4/0.15 to 16/0.5, hold MIM 2 to 5 um, lvt and wider switches, memory tails 7.5/0.5 and 10/0.5) left the differential residual at 0.29 to 3.0 uA against 0.05 uA at tt: a node that starts low recovers only at the memory's standing current, about 6 uA, and a larger tail runs past what the common-mode loop can supply. With the drawn core's wire loads and VCM through 1 kohm the differential residual is 0.02 to 0.32 uA and the common-mode residual 0.9 to 6.6 uA.
- Spread. Attempt 1: VCM buffer (28 mV between frames with this LNA). Attempt 2: the memories' hold nodes on short spines away from the switching nets (7 to 9 fF of coupling to each of ZERO and IDLE removed). Attempt 3: CORR_N balanced to CORR_P (C16); 3 to 56 mV, because the auto-zero ended while each node was still rising from its memory's diode level. Attempt 4: the common-mode loop in idle (the auto-zero attempts above); 4.1 to 11.1 mV except 44.7 mV at ss_cold, where the idle switches no longer cleared what an echo left on the nodes. Attempt 5: lvt idle presets; 0.43 to 16.7 mV over the corners and 1.4 to 27.8 mV over the samples.
- ready at ss_cold (powerup, extracted core). Attempt 1, the first drawn core: 0 of 2 at every corner. Attempt 2, this design's squarer, common-mode loop and hold gate: 2 of 2 at tt, ss_hot and ff_cold, 0 at ss_cold, with CORR near 0.05 V through the first frames. Attempt 3: the VBP filter MIM from 30 to 10 um (VBP settles in 0.15 us); ss_cold stayed at 0 and ss_hot fell to 1 of 2, so it was taken back. Attempt 4, the common-mode loop in idle and lvt idle presets (kept for the spread): ss_cold stays at 0 with CORR at 0.03 to 0.08 V, and ss_hot falls to 0 because the silent frame gives DET 140 mV under VTH (section "Open problems"). With the comparator that decides on the held level (section "Detection at ss_hot", attempt 2) ss_hot gives 2 of 2 again, and ss_cold stays at 0.

## Design failures

| block | failure | cause | fix |
|---|---|---|---|
| LNA | trim range off centre | the correlator's input capacitance moved the tank twice during the design | fixed tank capacitor re-centred so that tt picks code 1 or 2 |
| LNA | wake-up 1.25 ns at tt | at turn-on M1's drain jumps by 0.85 V and kicks its gate by 25 mV, which rings the input network and the tank (37 mV of ringing with no input) | a MOS capacitor driven from the inverted cascode gate cancels the kick; a MIM in its place worked at tt only, because the kick grows 1.8 times from ss_cold to ff_cold |
| LNA | ngspice stopped at ff_cold | a 6 um, 2-finger driver nfet fell in a model bin with negative Pclm | widened to 8 um |
| LNA | loaded Q read high | 20 MHz frequency steps | 3.3 MHz steps, and the load resistor lengthened |
| correlator | signal 5 to 10 times short | poles of the internal nodes near 4 GHz, slow PMOS devices, low gm/Id | lvt 4/0.15 pairs and quads at higher current |
| correlator | common mode ran to a rail | weak-inversion short-channel mirrors lost their ratio through DIBL, differently at each corner | common-mode loop on the PMOS tail, with a pair replica in its diode branch |
| correlator | PMOS tail current fell by half over three frames | switching the cascode gates took charge from the 10 uA reference | fixed cascode gates with switches above them, drain-side tail switches and 1.8 pF on the mirror gates |
| correlator | hold current doubled | the dumps went to separate rails | dump into VCM |
| correlator | leakage path in idle | VDD through the memory reference into the VCM preset | PMOS switch on the memory reference drain |
| correlator | first auto-zero started from 1.39 V | undefined node state at the operating point | idle preset of CORR and the memory gates to VCM |
| correlator | node time constant 4 to 8 ns | PMOS cascode in triode behind a 0.18 V switch drop | wider PMOS switch, lvt 0.5 um cascode |
| correlator | AMP_OUT fell about 100 mV while the comparator decided, in echo and no-echo frames alike, so the threshold read at 9.1 ns sat about 130 mV above the no-echo level at the decision and the 7 ns echo was missed at tt | the hold edge came from minimum-size gates, so the PMOS steering pair turned off about 0.4 ns after the NMOS pair, the PMOS half charged both nodes and the CORR common mode rose 0.22 V; amp5t's output follows its input common mode | hold gates widened (NAND 3/0.15 and 2/0.15, inverter 2/4); the common-mode step fell to about 50 mV and the AMP_OUT shift to about 27 mV (scratch runs of the quick deck at tt, not committed) |
| correlator | echoes missed on typical and fast parts at 85 C, and the 3 ns echo at ss_hot at 1 us frame spacing | IB_CORR rises 27% from tt to ff at 85 C; the PMOS cascode and quad go into triode, and the nodes' time constant falls to 0.65 to 1.9 ns | open: eight attempts in section "Integrating nodes on hot parts"; the rows stand in the pending list |
| correlator | regular pfet at L = 0.5 has a threshold near 1.0 V | model | L = 0.15, or lvt where a longer channel is needed |
| amp5t | tail crushed, AMP_OUT at 0.48 to 0.7 V | standard-Vt pair and load at VCM = 0.9 V | lvt pair and load; pfet_01v8_lvt has no model at L = 0.3, so L = 0.35 |
| amp5t | 16.4 dB at ff_cold | short-channel output resistance | L = 0.16 and a 40 times tail |
| strongarm | latch took over 0.4 ns | preamplifier outputs at 0.6 to 0.85 V | wider loads and a longer tail |
| strongarm | trip error -62 mV | preamplifier turn-on pulled AMP_OUT down by 140 mV, and the latch kicked back through the preamplifier | cascodes at VDD, charge-return devices, 0.3 ns latch delay |
| bias_gen | model check failed at ss | high-Vt start-up device at W = 0.42 has negative Pclm | W = 0.55, L = 8, two in series |
| bias_gen | core settled at 1.4 uA at ss_cold | the standard-Vt sense device never turned on, so start-up stayed on | lvt sense device |
| bias_gen | start-up took over 200 ns | the kick went into the NMOS gate node | kick the PMOS mirror gates to VSS |
| benches | Icarus ran only in the first analysis of an ngspice process, so the trim search killed the logic | libvvp runs once per process | the trim code and noise search runs in a deck of its own; the counting deck trims the threshold in its own first frame |
| benches | search decks hung with no CPU time after "This VVP simulation has already run" | the co-simulation thread waits forever once Icarus cannot run again | the search deck holds the macro without its logic (afe_only) |
| benches | threshold from the search deck did not fit mismatch samples (AMP_OUT 0.6 V away) | the two decks do not draw the same mismatch | the threshold is trimmed by a bench track-and-hold in the counting deck's first frame |
| benches | transient stopped with "timestep too small" at 0.1 ns | a trrandom breakpoint fell on a 100 ps control edge | noise steps of 9.73 ps, and a one-second step where a run has no noise |
| logic | DET and RX_DATA stayed low in the first co-simulation | d_cosim fills a vector port from its most significant bit, so CLK landed on the COMP bit | the co-simulation wrapper declares its vectors [0:3] and [0:1], so the first bridge node is bit 0 |
| benches | `<` and `>` in ngspice control lines wrote files | the control language reads them as redirection | `lt`, `gt`, `ge` |
| benches | a tran started from the AC operating point (LNA on) and jumped at t = 0 | a source with a transient function uses its DC value for the operating point | DC values are parameters: on for AC and noise, the time-zero values for transients |
| correlator, drawn | receiver detected nothing on the drawn core | NS1 and NS2 (11 fF each) put the squarer's inner pole near 4 GHz; CORR carried 92 and 103 fF; the memories' hold nodes coupled 7 to 9 fF to each switching net | squarer halves with local inner nodes, tails doubled, rows regrouped round short CORR spines, hold nodes on spines of their own |
| LNA | tank peaked at 3.46 GHz and S11 was -6.9 dB on the drawn core | about 60 fF of wiring and MIM fringe per tank side, 21 fF on GATE and 23 fF on RF_G | tank halves 3.7 nH, load 1.4 kohm, Cmatch 20 fF |
| LNA | wake-up 1.13 ns at ss on the drawn core | a higher loaded Q with the re-centred tank, and Mcomp sized for the schematic's kick | Mcomp 8 um and a 1.4 kohm load: 0.93 to 0.94 ns |
| LNA | the LNA's current fell to a quarter when the VB_LNA reference was cut to 2.76 uA | the input devices mirror the reference diode's current density | reference diode 0.42/0.15 at 33 uA/um (13.8 uA) |
| bias_gen | VCM drifted by +12, +9 and +6.5 mV in successive frames | the resistive divider could not return the charge that the correlator dumps into VCM | always-on buffer on a filtered divider; 2.9 mV between frames with the first-cut LNA, 28 mV with this LNA (open) |
| amp5t | IB_AMP stepped by 7.5 mV between frame starts | the tail switch on the source side pulled charge from the reference | switch on the drain side, matching switch in the reference |
| correlator | a frames run at ss_hot stopped in its search deck with the common-mode loop's static share M80 at 0.4/0.5 (an attempt toward attempt 5 of "Detection at ss_hot") | 0.4 um is under the kit's 0.42 um minimum nfet width | not used; attempt 5 took 0.8 um |
| strongarm | the offset bench read 3.7 mV of false offset | an ideal source on AMP_OUT against VTH's 10 kohm and 1 pF | equal source impedances on both inputs |
| strongarm | a frame with no input after a -20 dBm echo gave DET with AMP_OUT 131 to 195 mV under VTH (tt at -20 C and 1.89 V, ss_hot) | the preamplifier ran from STB and the latch decided 0.5 to 0.8 ns after it, while AMP_OUT still fell from the correlator's hold edge, and the preamplifier's outputs kept the previous decision's imbalance | a long-channel strobe input starts the preamplifier after the hold edge (latch 1.2 to 2.4 ns after STB), MR1 and MR2 reset its outputs, the trim reads AMP_OUT at 11 ns; detect at ss_hot then falls to 2 of 6 (section "Detection at ss_hot") |
| layout | LVS saw wrong widths and lengths | Tcl integer division in the size table (18/4) | floating-point division |
| layout | two nets shorted through one metal4 spine | a free spine landed in another net's slot | free spines step over the slots |
| layout | tank wiring 210 fF and wake-up 3.5 to 5 ns | every shared net on a spine at the far right | the tank and the LNA share one channel with their MIMs above them |
| benches | "timestep too small" at time zero on the drawn core | the KLU solver, which had been 18% faster on the previous extraction | the default solver in the receiver decks |
| benches | a frames run on the drawn core printed no DET count | the runner stopped on a 3 ns echo whose integral had not risen by 5.5 ns | such an echo counts as 100% droop and the run goes on |
| correlator, drawn | the common mode ran to 1.25 to 1.4 V, or to 0.55 V, once the tails were doubled | the common-mode loop could move the PMOS tail by +-14% only | the sense pair's tail carries most of the diode current (+-57%) |
| correlator, drawn | a silent frame drifted by -33 mV by 9 ns | CORR_P carried 14 fF more wiring than CORR_N, and the common mode moves through the frame | C16 on CORR_N |
| correlator, drawn | a silent frame after a strong echo gave DET with AMP_OUT 107 mV under VTH at 9.1 ns | the hold gate fell at 9.84 ns, after EN_LNA, so the squarer integrated the LNA's turn-off while the comparator decided | hold gate 12/0.15 with a 6/12 inverter (LINK falls at 9.38 ns), latch instant at 9.9 ns |
| layout | EN_LNA coupled 2.5 fF onto CORR_N | a CORR_N track crossed EN_LNA's spine | EN_LNA's spine left of the squarer's gate feeds |
| layout | metal4 and via3 spacing errors beside the CORR_N spine | the balance MIM's drop landed 0.4 um from the spine | MIM row moved right |
| benches | the trim search saw an LNA that was off and sized the noise 36 times too large | the AC operating point did not converge in ngspice's HSPICE-compatible mode with the memories' hold nodes floating, and ngspice went on from a transient operating point | hold nodes tied to VCM through 1 Gohm in the search deck; the runner refuses a log where source stepping failed |
| benches | the silent deck's echo integral came out 14% low | without the grid's breakpoints the default reltol stepped over the 4 GHz tone | reltol 2e-4 in decks without noise |
| benches | corr_az stopped with "timestep too small" at 100 ns with a 20 ps step cap | an edge at a frame boundary | a 25 ps cap, with the KLU solver |
| correlator | the nodes fell to 0.35 V at the start of every frame and the common mode rang through the integration | the common-mode loop was switched off in idle, so VBP_T started each frame at 1.19 V instead of about 1.01 V | the loop runs in idle, at half its sense gain |
| correlator | at ss_cold a silent frame after an echo differed by 10 to 40 mV once the nodes stopped collapsing at each frame start | the idle presets, 0.42 um standard-threshold switches at mid-rail, hardly conduct at ss_cold | lvt NMOS halves, output preset 1 um |
| benches | with the common-mode loop running in idle, the search deck's operating point failed on one mismatch sample | the reset, closed in that operating point, ties both nodes to VCM against the squarer's mismatch current | the search deck holds INT high, so the reset is open, as in the squarer noise analysis |
| benches | every receiver bench stopped in a clean-clone run with "no such plot named noise2" | the search deck, changed to parse once, read its second noise analysis from the plot name it had in a run outside signoff; in signoff's run ngspice numbered that plot noise1 | the deck is parsed again, with the chosen code, before the second noise analysis |
| benches | in a clone whose path had a capital letter the logic did not load, DET stayed low and the false-detection rows passed with zero counts | ngspice lowercases the co-simulation's path | the runner copies the compiled logic into the run folder and runs ngspice there, moipul_rx loads it by a relative name, and the runner refuses a log with "Unable to open input file" or "mismatched XSPICE/co-simulator" |
| benches | a deck whose logic was missing sometimes hung with no CPU time | ngspice's co-simulation thread waits once Icarus has failed to load | the runner checks that the logic is built before it writes the deck; its test bounds that run with a time-out |
| benches | after CLK moved by half a period the noise-free deck's 7 ns echo integral came out 40% low | 1 ns steps over the 4 GHz tone in a deck without a noise grid | a 100 ps cap in decks without noise, and a breakpoint grid over the power-up deck's frames |
| benches | scratch runs of copied decks read the no-echo AMP_OUT 64 mV off the sign-off's | they ran without signoff's ngspice start-up file (`ngbehavior=hsa`) | scratch runs are not used for figures |
| logic bench | the model missed the 3 ns echoes in the logic bench while the model bench matched the transistors | the bench's 1 ps time precision rounded its 2.5 ps carrier steps to 3 ps, so its echo ran at about 3.3 GHz, off the tank | 1 fs precision, as in the model |

## Crossed corners

`make crossed` runs each block's shortest bench, outside CI, at crossings that the specification's ranges allow: fast and hot at low supply (ff, 1.71 V, 85 C, passives low), fast and cold with passives high, slow and hot or cold with passives low, and the skewed processes (sf at 1.71 V and 85 C, fs at 1.89 V and -20 C). The configuration is `benches/crossed/crossed.toml`; the sign-off corners stay those of the locked limits. It simulates the schematic blocks, lna and correlator included, with their wire-load estimates, not the drawn core. The figures below are from `make crossed` on commit 15210ef (the design of ae1102b), 12 CPU minutes.

| bench | result at the crossed corners |
|---|---|
| lna_ac | met everywhere: reject_2g4 14.0 to 15.2 dB, reject_5g5 7.6 to 10.3 dB, S11 -7.8 to -6.25 dB (worst sf_hot_low); the trim picks code 0 at every crossing |
| lna_stab | met everywhere: 65.8 to 77.2 dB of decay |
| corr_az | the auto-zero rows miss at every crossing, as at the locked corners (common-mode residual -1.37 to 2.85 uA); the no-echo spread stays under 1.6 mV, but the common mode spreads by 122 mV at ss_cold_rc_low, where it sits at 0.76 V |
| kickback | kickback_error 5.99 mV at ff_cold_rc_high, past the 5 mV of the project row (-3.0 to +2.1 mV elsewhere); amp5t gain 17.3 dB at ff_hot_low, under its 18 dB floor |
| powerup | ready missed at five of six crossings: no DET on either echo frame at ff_hot_low, ff_cold_rc_high, ss_hot_rc_low and sf_hot_low, and a DET in the silent frame at ss_cold_rc_low; 2 of 2 at fs_cold_high; bias_startup met (2.0 to 4.0 uA) |

None of these misses is mended here, and none is a row of the sign-off: the kickback miss comes from the VTH filter's time constant moving against the charge-return devices, which were tuned at the four locked corners; the powerup misses at the crossings were not looked into beyond this run, and the drawn core was not run there.

## Auto-zero: what this design's attempts showed

Waveforms of corr_az (correlator schematic) and of the frames bench's noise-free deck (extracted core, scratch copies with more nodes saved, not committed) showed three mechanisms behind the auto-zero rows, the spread and the mismatch rows.

- The common mode collapsed at every frame start, because the common-mode loop was off in idle (section "Correlator"). This design keeps the loop on.
- RESET overlaps the end of the auto-zero. RESET closes from EN_LNA, one gate after it; ZERO falls three gates after EN_LNA through 0.42 and 0.84 um devices into about 95 fF of drawn wiring, 1.2 to 2 ns after EN_LNA in corr_az, into the integration. While both are closed the reset pulls the memories' gates to VCM, so each memory holds roughly its current at VCM instead of the current that nulls its node. This is still so in this design: attempt 2 above removed the overlap, and then the memories really nulled each node, at the voltage where the auto-zero left it.
- With the overlap removed (attempts 2 to 4), the node voltage where the auto-zero ends differs between CORR_P and CORR_N by the memories' offset and by the squarer halves' mismatch current over the memory's transconductance: 48 mV on one sample of attempt 3. The reset then moves both nodes to VCM, and the nodes' output conductance turns that difference into a differential current that integrates: -57 to +465 mV by 9 ns over the 8 samples. Without a reset the difference stays on the nodes, 0.4 to 0.7 V at AMP_OUT after amp5t. Either way the memory would need several times its transconductance, or the squarer far less mismatch, to null the halves to a few mV; three times the memory current (attempt 3) ran past what the common-mode loop and the search deck's operating point could take.

The same sample showed VCM drooping by 0.19 V at the start of the frame, where attempt 3's 6 um reset was still closed from idle while the squarer and the larger memories woke: bias_gen's VCM buffer cannot absorb that current.

## Integrating nodes on hot parts

A typical or fast part at 85 C loses the echo's integral before the decision. The rows detect_hot_typical, detect_hot_fast and detect_spaced show it in the sign-off, and `signoff/pending` holds their figures. The runs below measured the leak directly. A 1 fC differential current pulse (10 uA for 0.1 ns) goes into CORR_P and CORR_N 5 ns after the second frame's transmit, with INT high and no input, and the same run without it is subtracted. The time constant comes from what is left of the difference 0.2 and 3.9 ns after the pulse. These were scratch runs of the receiver without its logic, on the frame drive of the receiver benches, with signoff's corner headers and ngspice start-up setting (`ngbehavior=hsa`); the decks are not committed.

| receiver (time constant in ns) | tt | ss_hot | tt, 1.71 V, 85 C | ff, 1.89 V, 85 C, passives low | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| extracted core, as committed | 3.78 | 1.87 | 1.27 | 0.65 | | |
| correlator schematic, as committed | 16.7 | 3.17 | 1.80 | 1.19 | 28.7 | 34.9 |

The correlator schematic alone, with an ideal 10 uA on IB_CORR and VCM through 1 kohm, gave 8.8 ns at both hot typical and slow conditions and 10.6 ns at ff, 85 C. The difference is bias_gen's IB_CORR, which rises with temperature: 10.8 uA at tt, 11.7 uA at tt, 1.71 V, 85 C and 13.7 uA at ff, 1.89 V, 85 C. The squarer's tails follow it, and at ff, 85 C the PMOS half then carries 72 uA a side against 52 uA at tt. In the receiver run at ff, 85 C with the correlator schematic, the PMOS cascode kept 0.115 V of drain-source voltage and the PMOS quad 0.097 V, both in triode, while the PMOS tail kept 0.43 V that it does not need. The common mode also sat 84 mV above VCM. The kick in that receiver run moved the current of each PMOS steering switch about six times as much as the NMOS one's, so the leak is the PMOS stack.

Attempts on the correlator schematic in the same receiver runs (time constant in ns):

| attempt | change | tt | ss_hot | tt, 1.71 V, 85 C | ff, 1.89 V, 85 C | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|
| 1 | lvt output switches, PMOS 24/0.35 and NMOS 8/0.15 | 27.5 | 7.08 | 3.15 | 1.79 | 34.7 | 25.8 |
| 2 | 1, and VCP tapped about 100 mV below VBP2 (40 um of ladder below it), so that the PMOS quad gets more drain-source voltage | 19.4 | 9.23 | 3.68 | 2.19 | 33.6 | 19.6 |
| 3 | 2, and the common-mode loop's fixed share 0.8 um in place of 1.6 um, which brings the common mode within 34 mV of VCM | 21.9 | 10.6 | 4.73 | 2.74 | 41.3 | 14.9 |
| 4 | 3, and PMOS cascodes 60/0.5 | 19.2 | 11.4 | 5.94 | 3.61 | 41.9 | 14.9 |
| 5 | 3, and the PMOS ladder diode 1/0.15 at the pair's current density | 16.9 | 7.73 | 3.73 | 2.19 | 35.7 | 14.5 |
| 6 | the bias of 2 with no output switches and no hold steering, the cascodes' drains on CORR | 7.72 | 2.75 | 3.19 | 1.47 | 10.6 | 6.60 |

The same kick on the correlator schematic alone, with an ideal current on IB_CORR, shows how steeply the leak follows that current. At tt, 1.71 V, 85 C the design as committed gave 8.8 ns at 10 uA, 2.5 ns at 11.7 uA and 0.94 ns at 13.7 uA. Attempt 3 gave 16.7, 5.5 and 1.8 ns. Two more attempts therefore cut IB_CORR from four to three units of bias_gen's mirror, about 25% less current at every corner. They ran in the same scratch receiver runs and then in `signoff sim` on the extracted core, which attempt 8 redrew for its switches (DRC and LVS clean, wake-up 0.93 to 0.94 ns).

| attempt | change | time constant, tt / ss_hot / tt hot / ff hot / ss_cold / ff_cold (ns) | receiver runs |
|---|---|---|---|
| 7 | IB_CORR three units, correlator as committed | 32.5 / 5.0 / 5.9 / 10.9 / 17.1 / growing | quick at tt 2 of 2. frames at tt, 1.71 V, 85 C: 6 of 6 and no false frame, steps 143 / 182 / 206 mV, droop 59%, but no-echo spread 16.7 mV and four echoes 15 to 55 mV under VTH at the latch instant. spaced at ss_hot 1 of 3 correct frames: the common mode ran to 1.08 V against VCM 0.855 V, and neither echo gave DET |
| 8 | IB_CORR three units and attempt 1's switches | 35.6 / 19.6 / 16.6 / 21.9 / growing / 28.8 | quick at tt 1 of 2: the frame with no input gave DET with AMP_OUT 189 mV under VTH. spaced at ss_hot 2 of 3 correct frames: both echoes gave DET, and so did the frame with no input |

"Growing" means the difference rose slowly over the 3.7 ns instead of decaying. Attempt 8 is the first that comes near the 20 ns at every hot condition. But the 24/0.35 switches have seven times the old switches' gate area, and so their channel charge, and their hold edge moved AMP_OUT so far that the comparator of that design, which weighed AMP_OUT before the hold edge had settled (design review H5), gave DET in frames with no input. Attempts 3 and 4 of section "Detection at ss_hot" rerun these changes with the comparator that decides on the held level. Attempt 7 shows the other side: with less squarer current the common-mode loop loses its balance at ss_hot.

None of the eight attempts mends the rows without breaking a row that is met now, so none was kept. Attempt 4 moved the cascode's source down with its gate, so the quad gained what the cascode lost. Attempt 6 shows that the NMOS output switch, which sits in saturation, works as a second cascode. Removing it costs more output resistance than the headroom gains. The first cut had already tried steering at the cascode gates. Switching those gates took charge from the 10 uA reference (the failures table), and the ladder that sets VCP now has hundreds of kohm behind it.

The mend needs these changes together. The squarer's current must not rise with temperature, or the stack must keep its margins at the current of the hot fast part (attempts 7 and 8), with the common-mode loop re-centred for it. The PMOS gate biases must follow the pair's gate-source voltage, so that the tail's spare voltage at ff, 85 C goes to the quad and the cascode. With that headroom the hold can steer at the cascode gates, from a cascode bias of low impedance, and the output switches can go. The decision now follows the held level (section "Detection at ss_hot"), so the hold edge can no longer tip it.

## Detection at ss_hot

Once the comparator decides on the held level, ss_hot misses echoes that it counted before. The comparator of commit ae9d806 latched 0.5 to 0.8 ns after STB, while AMP_OUT still fell from the hold edge, so at ss_hot it gave DET on 3 and 5 ns echoes that the trim's reading put 18 to 109 mV under VTH, and, by the same race, DET in frames with no input after an echo (ready at ss_hot, and samples 6 and 7 of no_false_detect_mismatch). The attempts below are `signoff sim` runs on the extracted core at ss_hot, each with the frames bench and the named extra benches. The core was redrawn from the layout table for attempts 3 to 5 and was not put through DRC and LVS again.

| attempt | change | figures at ss_hot |
|---|---|---|
| 1 | strobe input 0.42/4, so the preamplifier starts 1.9 ns and the latch 2.4 ns after STB | frames 4 of 6 and no false frame, the 5 ns echoes given DET 19 and 33 mV under VTH. power-up bench: the frame with no input after an echo gave DET 131.5 mV under VTH; the preamplifier's outputs stood 0.31 V apart from the previous decision when it turned on |
| 2 | 1, and MR1 and MR2 reset the preamplifier's outputs to VDD between strobes (kept) | frames 2 of 6 and no false frame: the 3 ns echoes 100 and 108 mV and the 5 ns echoes 20 and 35 mV under VTH, steps 85 / 171 / 262 mV, droop 98.5%. power-up bench 2 of 2 (ready met). overload bench no false frame, also at -20 C and 1.89 V |
| 3 | 2, and the lvt output switches of attempt 1 of "Integrating nodes on hot parts" | frames 2 of 6: integrals 13.1 / 15.0 / 19.9 mV and droop 41.6%, but the common mode at 0.87 to 0.89 V, where amp5t's gain is lower, steps 123 / 176 / 217 mV. spaced bench 1 of 3 correct frames |
| 4 | 3, and IB_CORR at three units (attempt 8 there) | frames 0 of 6: droop -12.7%, but the common mode at 1.0 V and the no-echo AMP_OUT at 0.53 V, steps 119 / 154 / 155 mV. spaced bench: DET in every frame, 137 to 187 mV under VTH, because the comparator decides the wrong way near 0.5 V |
| 5 | 4, and the common-mode loop's static share (M80) 0.8 um in place of 1.6 um | frames 0 of 6: the common mode at 0.90 to 0.93 V, integrals about 18 mV, steps 146 / 176 / 175 mV |

Every echo's step at ss_hot stays under the 0.2 V margin in every attempt, because the integral and amp5t's gain move in opposite directions: what holds the integral raises the squarer's common mode, where amp5t gains less. The margin itself was set from 45 mV of noise on the schematic core (section "Decision noise and the threshold margin"). The same allocation with the extracted core's noise estimates (at most 20.9 mV, at ss_cold) and the offset, spread and kickback limits gives about 0.13 V; with attempt 2 that would still leave the 3 ns echoes 30 to 38 mV under VTH, so the margin is not changed here. detect stands in the pending list at ss_hot.

## Open problems

These are the causes behind the pending rows, as far as the runs of this design show them.

- Auto-zero. The common-mode loop now runs in idle and the nodes no longer collapse at the start of a frame, but three things still set the common mode during the auto-zero (the loop and the two memories), and the loop is still settling when the auto-zero ends (common-mode residual -2.05 to 2.39 uA). RESET still overlaps the end of the auto-zero, so each memory holds roughly its current at VCM; removing the overlap (attempts 2 to 4 of the auto-zero table) made the memories null each node at the voltage where the auto-zero left it, and the mismatch between the squarer halves, over the memory's transconductance, then left -57 to +465 mV of drift by 9 ns over the samples. Nulling the halves to a few mV needs several times the memory's transconductance, or a squarer with far less mismatch, with a common-mode loop and a VCM buffer that can carry it.
- AMP_OUT's no-echo level over mismatch. The squarer halves' mismatch, which the memories do not null, and amp5t's gain move the no-echo AMP_OUT from 0.18 to 1.79 V over the 8 samples (0.75 V at tt). Near the top, at 1.28 to 1.79 V, the echoes' steps no longer reach VTH (detect_mismatch missed on samples 1, 2 and 5); near the bottom, at 0.18 to 0.25 V, the StrongARM's NMOS input pair cannot decide and every frame gives DET (samples 3 and 4).
- Detection at ss_hot. The comparator now decides on the held level, and at ss_hot the 3 and 5 ns echoes' steps stay under the 0.2 V margin (section "Detection at ss_hot"). Holding the integral raised the squarer's common mode and cost amp5t's gain in every attempt.
- Squarer headroom. With doubled tails the NMOS cascode runs at 60 mV of drain-source voltage at ss_hot, behind a 0.11 V drop in the output switch, and the 3 ns echo's integral decays (droop 99% at ss_hot). Wider output switches restored the headroom but added wiring and drift (attempt 6 of the receiver table). On hot typical and fast parts the PMOS stack runs in triode at the higher IB_CORR, and the integral leaks away within the window (section "Integrating nodes on hot parts").
- ready at ss_cold. One microsecond after power-down is released CORR sits at 0.03 to 0.08 V through the frames at ss_cold although the correlator's ladders have settled; the cause is not found.
- Comparator offset. Sigma 4.8 mV over 8 samples against 3 mV; every larger preamplifier tried cost amp5t bandwidth at ss_hot or kickback error.
- Idle current. 63.7 uA at tt against the 15 uA of the architecture's energy table: IB_CORR takes 10.8 uA, the VB_LNA reference 13.8 uA, the VCM buffer 6.5 uA and the common-mode loop, which now runs in idle, about 16 uA. The energy per pulse, 221.1 pJ, stays under its limit.
- Noise between frames. Each seeded noise source ramps from the zero at the end of a frame to the next frame's first sample across the idle gap, over about 35 ns at 50 ns spacing and 985 ns at 1 us, so some noise current reaches CORR while the idle switches hold it. A zero point just before each frame removes the ramp. In a scratch run of the spaced bench's counting deck at ss_hot, that zero point moved AMP_OUT at the latch instant by at most 12 mV and changed no DET. It is not made here, because it also changes the noise estimates of the 50 ns decks.
- Stretch rows. detect_45dbm is met at tt, ss_cold and ff_cold and gives 4 of 6 at ss_hot; powerdown_current is 1.50 uA at ff_cold and 85 C against 1 uA.
