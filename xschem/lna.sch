v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Single-ended to differential LNA} -200 -680 0 0 0.6 0.6 {}
T {M1 and M3 have their sources on VSS. M3 carries the same current as M1 with its gate on the
bypassed bias, so the tank sees the input only on TANK_P and the centre-tapped coil splits it differentially.} -200 -600 0 0 0.25 0.25 {}
T {At turn-on MID_P jumps by about 0.85 V and kicks the M1 gate, which rings the input network and the tank.
Mcomp, driven by CASCODE_B, takes back a matching charge, and its inversion charge tracks the kick over corners.} -200 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cblk model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=GATE}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=RF_G}
T {DC block, 2.05 pF, about 20x Cgs of M1} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=Cmatch model=cap_mim_m3_1 W=5.6 L=5.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=GATE}
C {lab_pin.sym} 320 30 0 0 {name=l4 lab=BIAS}
T {63 fF, with Cgs of M1 in series resonance with L1 at 4 GHz} 260 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=Rmatch W=0.69 L=1.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=GATE}
C {lab_pin.sym} 640 30 0 0 {name=l6 lab=BIAS}
C {lab_pin.sym} 620 0 0 0 {name=l7 lab=VSS}
T {1.37 k, real part of the 50 ohm match} 580 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=Rbias W=0.69 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 -30 0 0 {name=l8 lab=VB_LNA}
C {lab_pin.sym} 960 30 0 0 {name=l9 lab=BIAS}
C {lab_pin.sym} 940 0 0 0 {name=l10 lab=VSS}
T {2.4 k, gate bias settles in about 30 ns} 900 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 0 0 0 {name=Cby model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l11 lab=BIAS}
C {lab_pin.sym} 1280 30 0 0 {name=l12 lab=VSS}
T {1.8 pF, AC ground for M3 and the match} 1220 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Mpd W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -30 0 1 {name=l13 lab=BIAS}
C {lab_pin.sym} 1620 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l15 lab=PD}
C {lab_pin.sym} 1620 0 0 1 {name=l16 lab=VSS}
T {pulls the gate bias to VSS in power-down} 1540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M1 W=60 L=0.15 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=MID_P}
C {lab_pin.sym} 20 290 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -20 260 0 0 {name=l19 lab=GATE}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VSS}
T {60 um at the VB_LNA reference density, 2.5 mA at tt for tank swing} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 260 0 0 {name=M2 W=36 L=0.15 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 230 0 1 {name=l21 lab=TANK_P}
C {lab_pin.sym} 340 290 0 1 {name=l22 lab=MID_P}
C {lab_pin.sym} 300 260 0 0 {name=l23 lab=CASCODE}
C {lab_pin.sym} 340 260 0 1 {name=l24 lab=VSS}
T {cascode, switched at its gate} 260 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 260 0 0 {name=M3 W=60 L=0.15 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 230 0 1 {name=l25 lab=MID_N}
C {lab_pin.sym} 660 290 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 620 260 0 0 {name=l27 lab=BIAS}
C {lab_pin.sym} 660 260 0 1 {name=l28 lab=VSS}
T {same current as M1, turn-on stays common mode} 580 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 260 0 0 {name=M4 W=36 L=0.15 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 230 0 1 {name=l29 lab=TANK_N}
C {lab_pin.sym} 980 290 0 1 {name=l30 lab=MID_N}
C {lab_pin.sym} 940 260 0 0 {name=l31 lab=CASCODE}
C {lab_pin.sym} 980 260 0 1 {name=l32 lab=VSS}
T {matches M2} 900 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 260 0 0 {name=Rload W=1.41 L=11.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 230 0 0 {name=l33 lab=TANK_P}
C {lab_pin.sym} 1280 290 0 0 {name=l34 lab=TANK_N}
C {lab_pin.sym} 1260 260 0 0 {name=l35 lab=VSS}
T {3.0 k, loaded Q 3.5 at tt with 5.5 nH halves} 1220 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 260 0 0 {name=C0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 230 0 0 {name=l36 lab=TANK_P}
C {lab_pin.sym} 1600 290 0 0 {name=l37 lab=TANK_N}
T {about 10 fF, centres the trim codes: 0 at ss, 1 at tt, 2 at ff} 1540 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=Mdrv1n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 490 0 1 {name=l38 lab=EN_LNA_B}
C {lab_pin.sym} 20 550 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} -20 520 0 0 {name=l40 lab=EN_LNA}
C {lab_pin.sym} 20 520 0 1 {name=l41 lab=VSS}
T {light load on EN_LNA} -60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 520 0 0 {name=Mdrv1p W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 550 0 1 {name=l42 lab=EN_LNA_B}
C {lab_pin.sym} 340 490 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 300 520 0 0 {name=l44 lab=EN_LNA}
C {lab_pin.sym} 340 520 0 1 {name=l45 lab=VDD}
T {light load on EN_LNA} 260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 520 0 0 {name=Mdrv2n W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 490 0 1 {name=l46 lab=CASCODE}
C {lab_pin.sym} 660 550 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 620 520 0 0 {name=l48 lab=EN_LNA_B}
C {lab_pin.sym} 660 520 0 1 {name=l49 lab=VSS}
T {pulls both cascode gates to VSS} 580 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 520 0 0 {name=Mdrv2p W=16 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 550 0 1 {name=l50 lab=CASCODE}
C {lab_pin.sym} 980 490 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 940 520 0 0 {name=l52 lab=EN_LNA_B}
C {lab_pin.sym} 980 520 0 1 {name=l53 lab=VDD}
T {cascode gates at 50% 0.13 ns after EN_LNA} 900 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 520 0 0 {name=Mcomp_n W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 490 0 1 {name=l54 lab=CASCODE_B}
C {lab_pin.sym} 1300 550 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1260 520 0 0 {name=l56 lab=CASCODE}
C {lab_pin.sym} 1300 520 0 1 {name=l57 lab=VSS}
T {falls as MID_P rises} 1220 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 520 0 0 {name=Mcomp_p W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 550 0 1 {name=l58 lab=CASCODE_B}
C {lab_pin.sym} 1620 490 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1580 520 0 0 {name=l60 lab=CASCODE}
C {lab_pin.sym} 1620 520 0 1 {name=l61 lab=VDD}
T {falls as MID_P rises} 1540 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 520 0 0 {name=Mcomp W=10.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 490 0 1 {name=l62 lab=GATE}
C {lab_pin.sym} 1940 550 0 1 {name=l63 lab=GATE}
C {lab_pin.sym} 1900 520 0 0 {name=l64 lab=CASCODE_B}
C {lab_pin.sym} 1940 520 0 1 {name=l65 lab=VSS}
T {MOS capacitor, see note} 1860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 780 0 0 {name=Ctrim0p model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l66 lab=TANK_P}
C {lab_pin.sym} 0 810 0 0 {name=l67 lab=TRIM0_P}
T {bit 0, 4% frequency step} -60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 780 0 0 {name=Mtrim0p W=5 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 750 0 1 {name=l68 lab=TRIM0_P}
C {lab_pin.sym} 340 810 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 300 780 0 0 {name=l70 lab=TRIM0}
C {lab_pin.sym} 340 780 0 1 {name=l71 lab=VSS}
T {on-state Q above 30} 260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 780 0 0 {name=Ctrim0n model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 750 0 0 {name=l72 lab=TANK_N}
C {lab_pin.sym} 640 810 0 0 {name=l73 lab=TRIM0_N}
T {bit 0, 4% frequency step} 580 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 780 0 0 {name=Mtrim0n W=5 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 750 0 1 {name=l74 lab=TRIM0_N}
C {lab_pin.sym} 980 810 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 940 780 0 0 {name=l76 lab=TRIM0}
C {lab_pin.sym} 980 780 0 1 {name=l77 lab=VSS}
T {on-state Q above 30} 900 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 780 0 0 {name=Ctrim1p model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 750 0 0 {name=l78 lab=TANK_P}
C {lab_pin.sym} 1280 810 0 0 {name=l79 lab=TRIM1_P}
T {bit 1, 8% frequency step} 1220 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 780 0 0 {name=Mtrim1p W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 750 0 1 {name=l80 lab=TRIM1_P}
C {lab_pin.sym} 1620 810 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1580 780 0 0 {name=l82 lab=TRIM1}
C {lab_pin.sym} 1620 780 0 1 {name=l83 lab=VSS}
T {on-state Q above 30} 1540 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 780 0 0 {name=Ctrim1n model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 750 0 0 {name=l84 lab=TANK_N}
C {lab_pin.sym} 1920 810 0 0 {name=l85 lab=TRIM1_N}
T {bit 1, 8% frequency step} 1860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 780 0 0 {name=Mtrim1n W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2260 750 0 1 {name=l86 lab=TRIM1_N}
C {lab_pin.sym} 2260 810 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2220 780 0 0 {name=l88 lab=TRIM1}
C {lab_pin.sym} 2260 780 0 1 {name=l89 lab=VSS}
T {on-state Q above 30} 2180 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1040 0 0 {name=CWrf value=10f}
C {lab_pin.sym} 0 1010 0 0 {name=l90 lab=RF_G}
C {lab_pin.sym} 0 1070 0 0 {name=l91 lab=VSS}
T {wire load estimate} -60 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 1040 0 0 {name=CWtankp value=10f}
C {lab_pin.sym} 320 1010 0 0 {name=l92 lab=TANK_P}
C {lab_pin.sym} 320 1070 0 0 {name=l93 lab=VSS}
T {wire load estimate} 260 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 1040 0 0 {name=CWtankn value=10f}
C {lab_pin.sym} 640 1010 0 0 {name=l94 lab=TANK_N}
C {lab_pin.sym} 640 1070 0 0 {name=l95 lab=VSS}
T {wire load estimate} 580 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 1040 0 0 {name=CWgate value=2f}
C {lab_pin.sym} 960 1010 0 0 {name=l96 lab=GATE}
C {lab_pin.sym} 960 1070 0 0 {name=l97 lab=VSS}
T {wire load estimate} 900 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 1040 0 0 {name=CWbias value=2f}
C {lab_pin.sym} 1280 1010 0 0 {name=l98 lab=BIAS}
C {lab_pin.sym} 1280 1070 0 0 {name=l99 lab=VSS}
T {wire load estimate} 1220 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1040 0 0 {name=CWmidp value=2f}
C {lab_pin.sym} 1600 1010 0 0 {name=l100 lab=MID_P}
C {lab_pin.sym} 1600 1070 0 0 {name=l101 lab=VSS}
T {wire load estimate} 1540 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 1920 1040 0 0 {name=CWmidn value=2f}
C {lab_pin.sym} 1920 1010 0 0 {name=l102 lab=MID_N}
C {lab_pin.sym} 1920 1070 0 0 {name=l103 lab=VSS}
T {wire load estimate} 1860 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 2240 1040 0 0 {name=CWcascode value=2f}
C {lab_pin.sym} 2240 1010 0 0 {name=l104 lab=CASCODE}
C {lab_pin.sym} 2240 1070 0 0 {name=l105 lab=VSS}
T {wire load estimate} 2180 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 2560 1040 0 0 {name=CWenlnab value=2f}
C {lab_pin.sym} 2560 1010 0 0 {name=l106 lab=EN_LNA_B}
C {lab_pin.sym} 2560 1070 0 0 {name=l107 lab=VSS}
T {wire load estimate} 2500 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1300 0 0 {name=CWcascodeb value=2f}
C {lab_pin.sym} 0 1270 0 0 {name=l108 lab=CASCODE_B}
C {lab_pin.sym} 0 1330 0 0 {name=l109 lab=VSS}
T {wire load estimate} -60 1360 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 1300 0 0 {name=CWtrim0p value=2f}
C {lab_pin.sym} 320 1270 0 0 {name=l110 lab=TRIM0_P}
C {lab_pin.sym} 320 1330 0 0 {name=l111 lab=VSS}
T {wire load estimate} 260 1360 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 1300 0 0 {name=CWtrim0n value=2f}
C {lab_pin.sym} 640 1270 0 0 {name=l112 lab=TRIM0_N}
C {lab_pin.sym} 640 1330 0 0 {name=l113 lab=VSS}
T {wire load estimate} 580 1360 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 1300 0 0 {name=CWtrim1p value=2f}
C {lab_pin.sym} 960 1270 0 0 {name=l114 lab=TRIM1_P}
C {lab_pin.sym} 960 1330 0 0 {name=l115 lab=VSS}
T {wire load estimate} 900 1360 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 1300 0 0 {name=CWtrim1n value=2f}
C {lab_pin.sym} 1280 1270 0 0 {name=l116 lab=TRIM1_N}
C {lab_pin.sym} 1280 1330 0 0 {name=l117 lab=VSS}
T {wire load estimate} 1220 1360 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1300 0 0 {name=CWenlna value=2f}
C {lab_pin.sym} 1600 1270 0 0 {name=l118 lab=EN_LNA}
C {lab_pin.sym} 1600 1330 0 0 {name=l119 lab=VSS}
T {wire load estimate} 1540 1360 0 0 0.2 0.2 {}
C {devices/capa.sym} 1920 1300 0 0 {name=CWtrim0 value=2f}
C {lab_pin.sym} 1920 1270 0 0 {name=l120 lab=TRIM0}
C {lab_pin.sym} 1920 1330 0 0 {name=l121 lab=VSS}
T {wire load estimate} 1860 1360 0 0 0.2 0.2 {}
C {devices/capa.sym} 2240 1300 0 0 {name=CWtrim1 value=2f}
C {lab_pin.sym} 2240 1270 0 0 {name=l122 lab=TRIM1}
C {lab_pin.sym} 2240 1330 0 0 {name=l123 lab=VSS}
T {wire load estimate} 2180 1360 0 0 0.2 0.2 {}
C {devices/capa.sym} 2560 1300 0 0 {name=CWvblna value=2f}
C {lab_pin.sym} 2560 1270 0 0 {name=l124 lab=VB_LNA}
C {lab_pin.sym} 2560 1330 0 0 {name=l125 lab=VSS}
T {wire load estimate} 2500 1360 0 0 0.2 0.2 {}
C {devices/capa.sym} 2880 1300 0 0 {name=CWpd value=2f}
C {lab_pin.sym} 2880 1270 0 0 {name=l126 lab=PD}
C {lab_pin.sym} 2880 1330 0 0 {name=l127 lab=VSS}
T {wire load estimate} 2820 1360 0 0 0.2 0.2 {}
C {ipin.sym} -200 -360 0 0 {name=p1 lab=RF_G}
C {opin.sym} -50 -360 0 0 {name=p2 lab=TANK_P}
C {opin.sym} 100 -360 0 0 {name=p3 lab=TANK_N}
C {ipin.sym} 250 -360 0 0 {name=p4 lab=EN_LNA}
C {ipin.sym} 400 -360 0 0 {name=p5 lab=TRIM0}
C {ipin.sym} 550 -360 0 0 {name=p6 lab=TRIM1}
C {ipin.sym} 700 -360 0 0 {name=p7 lab=VB_LNA}
C {ipin.sym} 850 -360 0 0 {name=p8 lab=PD}
C {iopin.sym} 1000 -360 0 0 {name=p9 lab=VDD}
C {iopin.sym} 1150 -360 0 0 {name=p10 lab=VSS}
