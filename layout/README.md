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
| tank_mims | Cblk, Cmatch; the EN_LNA slot; C9 C8 C7 C6, Ctrim1p, Ctrim0p, C0, Ctrim0n, Ctrim1n, C10 C11 C12 C13, mirrored about C0; Cby |
| squarer_n | R9, R8, M48, M49, M58, the CORR_N slot, M60, M56; dummy, the two interleaved halves M52a M50a M53a M55a M51a M54a M54b M51b M55b M53b M50b M52b, dummy; M57, M61, M59, the CORR_P slot, R12, R13 |
| squarer_p | R11, R10, M73, M75, M71; dummy, M64 M66 M67 M65 M65 M68 M69 M64 (common centroid), dummy; M70, M74, M72, M63, R14, R15 |
| memory_n | the common-mode sense device on CORR_N, the CORR_N memory (mirrored), the sense pair's tail and reference, the CORR_P memory, the sense device on CORR_P |
| memory_p, memory_mims | the memories' PMOS switches, with the MG_N and MG_P slots; C16 (CORR_N balance), C15, C14 |
| logic_n, logic_p | the phase logic's NMOS and PMOS, left of the memories so that EN_LNA's spine stays short |
| bias_n, bias_p, bias_resistors, bias_mims | the correlator's bias ladders (folded high-resistance poly), M62, C1, C3, C5 and the 30 um bias MIMs |

The integrating nodes set the plan of the correlator:

- CORR_N's devices sit at the left end of the squarer, memory and sense rows and CORR_P's at the right end; each net rises on a spine of its own beside its steering device (slots in squarer_n), so that its tracks are a few um long. C16 makes up the capacitance by which CORR_P's wiring exceeds CORR_N's.
- Each memory's hold node (MG_N, MG_P) has a slot in memory_p next to its switches and hold MIM, so that no switching net runs beside it. The channels put MG_N and MG_P on their lowest tracks with an empty track on each side.
- EN_LNA falls at 9.6 ns, while the comparator decides, so it runs on a spine left of the squarer's gate feeds, where no correlator net is near it; the phase logic's rows start next to it.
- The common-mode loop's output VBP_T and the PMOS tail node PT sit on spines between quiet bias nets, away from the enables.

The squarer runs at 4 GHz, so its internal nodes and gates are wired to keep their capacitance small:

- The coupling MIMs C6 to C13 keep their bottom plates on the tank's tracks, but their top plates (the squarer's gates) do not drop into the lowest channel. Each rises on metal4 from the plate's edge nearest its gates into the free space above the tank's small MIMs, runs across on metal3 at a level of its own (1.5 um apart, 1.6 um clear of the MIMs) and rises again on metal4 to its gates' track. The log prints where each one runs.
- In the squarer channels the internal nodes take the lowest tracks, then the gates, each with an empty track beside it; `track_order` sets this.
- The gate bias resistors R8 to R15 sit in the squarer rows beside the devices they bias, drawn in six segments so that they are no taller than necessary.
- M63 sits beside the PMOS pair, so that PTAIL stays in the squarer_p channel; PT, the node between M62 and M63, takes the spine instead.

The LNA's input (RF_G on Cblk) and the tank lie in the lowest channel. TANK_P and TANK_N leave on metal4 at the bottom edge, under the tank; RF_G leaves on metal3 at the left edge. The inductors and the tank's centre tap stay outside.

## Ports

| Port | Layer | Where |
| --- | --- | --- |
| RF_G | metal3 | left edge, lowest channel |
| TANK_P, TANK_N | metal4 | bottom edge, under C0 |
| VDD, VSS | metal4 | left power spines |
| EN_LNA | metal4 | its spine between Cmatch and C9 |
| CORR_P, CORR_N, EN_RX, INT, STB, IB_CORR, VCM | metal4 | top of their spines at the right |
| TRIM0, TRIM1, PD, VB_LNA | metal3 | their tracks in the lowest channel |

## Changing device sizes

The table `sizes` at the top of `rx_core.tcl` holds every device under its schematic name (`lna.M1`, `correlator.R4`). You change a size there and run `make layout` and `signoff extract`.

| Kind | Entry | Notes |
| --- | --- | --- |
| MOS | `{type W L fingers}` | W is the schematic's total width; fingers is the layout's and need not equal the schematic's nf. Types: n, nl (lvt), p, pl (lvt). |
| Resistor | `{r035 L segments}` | res_high_po at 0.35, 0.69 or 1.41 um (r035, r069, r141). L is the schematic's total; it is drawn in that many series segments, an even count so that both ends come out at the top. |
| MIM | `{mim W L}` | cap_mim_m3_1. Sizes over the generator's 30 um are drawn as given. |

A device split for common centroid (M64, M65) appears once in the table; its halves in the rows are `NAME.a` and `NAME.b`, and each takes half of W and of the fingers, so keep the fingers even. The NMOS pair and quad are two halves in the schematic itself (M50a to M55a, M50b to M55b), each listed on its own. Dummies are `dummy.n` and `dummy.p`.

Rows stack by their drawn heights, so a taller device never overlaps; a wider one pushes its neighbours right. Two numbers keep the tank aligned and want a look after a large change: the `gap` in the lna row centres Rload under C0, and `row_origin` places the squarer rows: squarer_n centres its quad over Rload, squarer_p ends where squarer_n does, so that the spines at the right stay close. The log prints each row's extent and any net that lacks a spine or a spine that would cross a MIM; `signoff extract` then tells you whether the layout still matches.

A new device or net goes into its row with its nets in the order drain, gate, source (resistor: its two ends; MIM: top plate, bottom plate). A net that then meets a second channel needs a spine: add it to `spines`.

## Results

From `signoff run signoff/rx_core.toml` in the clean-clone runs of commits ae1102b and baa3a61 named in the project's README: SIGNOFF PASS, with DRC clean in KLayout's deck and Magic's full rules and LVS matched. The wiring figures come from `signoff extract` and `net_caps.py` on the layout of that commit, which the later commits do not change. The NMOS inner nodes' figure was taken on the layout of commit cd66196 and not again; the commits since then resized and removed devices in the bias and memory rows only.

| Figure | Value |
| --- | --- |
| Area | signoff's rx_core.area_um2 = 72526 |
| Extracted wiring, whole core | 3307 fF in 1603 capacitors |
| Wiring on TANK_P, TANK_N | 68.8 fF, 66.5 fF |
| Wiring on CORR_P, CORR_N | 55.8 fF, 43.3 fF, and C16 on CORR_N |
| Wiring on the NMOS inner nodes (four halves) | 7.9 to 9.7 fF |
| Wiring on NA, NB / PA, PB | 23.4, 24.1 / 17.6, 18.1 fF |
| Wiring on NTAIL, PTAIL | 25.2, 35.4 fF |
| Wiring on the squarer's gates | 30 to 37 fF, of which 4 to 8 fF is each MIM's own fringe to its tank plate |
| Wiring on the memories' hold nodes | 15.6, 14.2 fF, under 1 fF of it to switching nets |

| Corner | lna_wakeup, settle_ns (at most 1) | Gain at 4 GHz over the trim codes (dB) |
| --- | --- | --- |
| tt | 0.93 | 30.5 to 30.9 |
| ss_hot | 0.94 | 30.6 to 30.9 |
| ss_cold | 0.94 | 31.8 to 32.0 |
| ff_cold | 0.93 | 32.1 to 32.4 |

The wake-up figures and the gains over the trim codes come from the wake bench of that run (the drawn core configuration).
