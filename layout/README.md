# rx_core layout

rx_core is Moipul's LNA and correlator drawn as one hard macro on SKY130. `rx_core.tcl` draws it in Magic from the kit's device generators (`sky130::*_draw`), places every device in rows and wires it by hand-written tables; `picture.py` renders `doc/rx_core_layout.png`.

## Build and check

| You run | It does |
| --- | --- |
| `make layout` | draws `build/layout/rx_core.gds` (about 8 s; the log is `build/layout/rx_core.log`) |
| `make layout-doc` | redraws `doc/rx_core_layout.png` with KLayout |
| `signoff extract signoff/rx_core.toml rx_core` | matches layout and schematic in seconds and writes `build/extracted/rx_core.spice` |
| `signoff run signoff/rx_core.toml` | DRC (KLayout and Magic), LVS, capacitance extraction and the `lna_wakeup` row at the four corners |
| `python3 layout/net_caps.py build/extracted/rx_core.spice TANK_P TANK_N` | sums the extracted wiring capacitance on the nets you name |

The schematic that LVS compares is `build/xschem/rx_core.spice`, which `make netlists` builds from the lna and correlator netlists and `spice/rx_core.spice`, without the ideal wire-load capacitors (instances `CW*`).

## How it is built

Devices sit in rows. A row of MOS devices and resistors has a channel of metal3 tracks above it, one track per net: each source and drain stripe rises on metal2 to its net's track, and each gate is strapped on metal1 and rises beside its device. A row of MIMs drops both plates on metal4 into the channel below it; you route under a MIM only on metal1 and metal2. Nets that meet in more than one channel run on vertical metal4 spines: in a slot left between two MIMs of the tank row, or right of the upper rows. Each run of like devices shares a guard-ring rail on metal1 (VSS for NMOS and resistors, VDD in an n-well for PMOS). VDD and VSS run on 2 um metal4 spines at the left edge; VSS is the only net that taps the substrate.

| Row, bottom to top | Devices |
| --- | --- |
| lna | Mpd, Rbias; Mcomp, Rmatch, the enable drivers; Mtrim1p, Mtrim0p, M1, M2, Rload, M4, M3, Mtrim0n, Mtrim1n, mirrored about Rload |
| tank_mims | Cblk, Cmatch; C9 C8 C7 C6, Ctrim1p, Ctrim0p, C0, Ctrim0n, Ctrim1n, C10 C11 C12 C13, mirrored about C0; Cby; the squarer gates' spines between the coupling MIMs |
| squarer_n | M48, M49, R8 to R11; cascodes; dummy, M50 M52 M53 M51 M51 M54 M55 M50 (common centroid), dummy; cascodes; R12 to R15 |
| squarer_p | cascodes; dummy, M64 M66 M67 M65 M65 M68 M69 M64 (common centroid), dummy; cascodes |
| logic_n, logic_p | the phase logic's NMOS and PMOS |
| memory_n, memory_p, memory_mims | the current memories, the P side mirrored against the N side; C14 and C15 side by side |
| bias_n, bias_p, bias_resistors, bias_mims | the correlator's bias ladders (folded high-resistance poly), C1, C3, C5 and the 30 um bias MIMs |

The LNA's input (RF_G on Cblk) and the tank lie in the lowest channel. TANK_P and TANK_N leave on metal4 at the bottom edge, under the tank; RF_G leaves on metal3 at the left edge. The inductors and the tank's centre tap stay outside.

## Ports

| Port | Layer | Where |
| --- | --- | --- |
| RF_G | metal3 | left edge, lowest channel |
| TANK_P, TANK_N | metal4 | bottom edge, under C0 |
| VDD, VSS | metal4 | left power spines |
| EN_LNA | metal4 | its spine between C6 and Ctrim1p |
| CORR_P, CORR_N, EN_RX, INT, STB, IB_CORR, VCM | metal4 | top of their spines at the right |
| TRIM0, TRIM1, PD, VB_LNA | metal3 | their tracks in the lowest channel |

## Changing device sizes

The table `sizes` at the top of `rx_core.tcl` holds every device under its schematic name (`lna.M1`, `correlator.R4`). You change a size there and run `make layout` and `signoff extract`.

| Kind | Entry | Notes |
| --- | --- | --- |
| MOS | `{type W L fingers}` | W is the schematic's total width; fingers is the layout's and need not equal the schematic's nf. Types: n, nl (lvt), p, pl (lvt). |
| Resistor | `{r035 L segments}` | res_high_po at 0.35, 0.69 or 1.41 um (r035, r069, r141). L is the schematic's total; it is drawn in that many series segments, an even count so that both ends come out at the top. |
| MIM | `{mim W L}` | cap_mim_m3_1. Sizes over the generator's 30 um are drawn as given. |

A device split for common centroid (M50, M51, M64, M65) appears once in the table; its halves in the rows are `NAME.a` and `NAME.b`, and each takes half of W and of the fingers, so keep the fingers even. Dummies are `dummy.n` and `dummy.p`.

Rows stack by their drawn heights, so a taller device never overlaps; a wider one pushes its neighbours right. Two numbers keep the tank aligned and want a look after a large change: the `gap` in the lna row centres Rload under C0, and `row_origin` centres the squarer rows over C0. The log prints each row's extent and any net that lacks a spine or a spine that would cross a MIM; `signoff extract` then tells you whether the layout still matches.

A new device or net goes into its row with its nets in the order drain, gate, source (resistor: its two ends; MIM: top plate, bottom plate). A net that then meets a second channel needs a spine: add it to `spines`.

## Results

From `signoff run signoff/rx_core.toml` on this layout: SIGNOFF PASS, with DRC clean in KLayout's deck and Magic's full rules and LVS matched (174 schematic devices; the extraction holds 335 fingers and segments before merging).

| Figure | Value |
| --- | --- |
| Size | 237.1 x 311.6 um; signoff's rx_core.area_um2 = 73132 |
| Extracted wiring, whole core | 3292 fF |
| Wiring on TANK_P, TANK_N | 77.8 fF, 75.8 fF (about 22 and 27 fF to VSS; the rest is MIM fringe to the squarer gates and to the other tank side, and the cascodes' own stripes) |
| Wiring on CORR_P, CORR_N | 86.1 fF, 98.1 fF |

| Corner | lna_wakeup, settle_ns (at most 1) | Gain at 4 GHz, trim code 0 to 3 (dB) |
| --- | --- | --- |
| tt | 0.91 | 23.1, 22.1, 20.6, 19.5 |
| ss_hot | 0.92 | 20.8, 19.3, 17.6, 16.4 |
| ss_cold | 0.92 | 22.0, 20.5, 18.8, 17.6 |
| ff_cold | 0.83 | 27.0, 26.5, 25.5, 24.8 |

On the extracted core the tank resonates below 4 GHz at every corner, so the trim search always picks code 0; on the schematic it picks code 3. With C0 taken out of the extracted netlist by hand, the search picks code 2 at tt (23.6 dB, settling 0.83 ns) and at ss_hot (22.4 dB, settling 1.03 ns): the layout adds about as much capacitance to the tank as C0 does, and resizing C0 and the trim is the schematic's to settle.
