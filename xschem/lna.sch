v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Single-ended to differential LNA} -760 -900 0 0 0.6 0.6 {}
T {M1 takes RF_G through Cblk; M3 carries the same current on the bypassed BIAS node, so the tank sees the input on TANK_P only and the centre-tapped coil splits it.} -760 -840 0 0 0.25 0.25 {}
T {EN_LNA switches only the cascode gates (M2, M4) through two inverters; the input bias stays on. Mcomp, driven by CASCODE_B, takes back the charge that} -760 -810 0 0 0.25 0.25 {}
T {the MID_P step at turn-on couples into the M1 gate, which would otherwise ring the input network and the tank.} -760 -785 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -400 0 0 {name=M2 W=36 L=0.15 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cascode, switched at its gate} 230 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -300 0 0 {name=M1 W=60 L=0.15 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {60 um at the VB_LNA reference density, 2.5 mA at tt for tank swing} 180 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -400 0 1 {name=M4 W=36 L=0.15 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M2} 1170 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -300 0 1 {name=M3 W=60 L=0.15 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {same current as M1, turn-on stays common mode} 1170 -260 0 0 0.2 0.2 {}
N 500 -370 500 -350 {lab=MID_P}
N 500 -350 500 -330 {lab=MID_P}
C {lab_pin.sym} 500 -350 0 1 {name=l1 lab=MID_P}
N 1100 -370 1100 -350 {lab=MID_N}
N 1100 -350 1100 -330 {lab=MID_N}
C {lab_pin.sym} 1100 -350 0 0 {name=l2 lab=MID_N}
N 500 -270 500 -240 {lab=VSS}
N 1100 -270 1100 -240 {lab=VSS}
N 500 -240 800 -240 {lab=VSS}
N 800 -240 1100 -240 {lab=VSS}
C {lab_pin.sym} 800 -240 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 500 -300 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 500 -400 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 1100 -300 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 1100 -400 0 0 {name=l7 lab=VSS}
N 460 -400 440 -400 {lab=CASCODE}
C {lab_pin.sym} 440 -400 0 0 {name=l8 lab=CASCODE}
N 1140 -400 1160 -400 {lab=CASCODE}
C {lab_pin.sym} 1160 -400 0 1 {name=l9 lab=CASCODE}
N 500 -430 500 -470 {lab=TANK_P}
N 500 -470 500 -520 {lab=TANK_P}
N 500 -520 500 -560 {lab=TANK_P}
N 500 -560 500 -640 {lab=TANK_P}
C {opin.sym} 500 -640 0 0 {name=p1 lab=TANK_P}
N 1100 -430 1100 -470 {lab=TANK_N}
N 1100 -470 1100 -520 {lab=TANK_N}
N 1100 -520 1100 -560 {lab=TANK_N}
N 1100 -560 1100 -640 {lab=TANK_N}
C {opin.sym} 1100 -640 0 1 {name=p2 lab=TANK_N}
C {sky130_fd_pr/res_high_po.sym} 800 -520 3 0 {name=Rload W=1.41 L=5.3 model=res_high_po spiceprefix=X mult=1}
T {1.4 k, loaded Q about 3 with 3.7 nH halves, for the 1 ns wake-up on the drawn core} 720 -570 0 0 0.2 0.2 {}
N 500 -520 770 -520 {lab=TANK_P}
N 830 -520 1100 -520 {lab=TANK_N}
C {lab_pin.sym} 800 -500 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -460 3 0 {name=C0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {about 10 fF; with the drawn tank the trim codes are 1 at ss, 2 at tt and ff} 710 -420 0 0 0.2 0.2 {}
N 500 -470 740 -470 {lab=TANK_P}
N 740 -470 740 -460 {lab=TANK_P}
N 740 -460 770 -460 {lab=TANK_P}
N 830 -460 860 -470 {lab=TANK_N}
N 860 -470 1100 -470 {lab=TANK_N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -530 0 0 {name=Ctrim0p model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 -470 0 0 {name=Mtrim0p W=5 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 -500 0 1 {name=l11 lab=TRIM0_P}
N 360 -500 360 -500 {lab=TRIM0_P}
N 360 -440 360 -420 {lab=VSS}
C {lab_pin.sym} 360 -420 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 360 -470 0 1 {name=l13 lab=VSS}
N 320 -470 300 -470 {lab=TRIM0}
C {ipin.sym} 300 -470 0 0 {name=p3 lab=TRIM0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -530 0 0 {name=Ctrim1p model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 -470 0 0 {name=Mtrim1p W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 200 -500 0 1 {name=l14 lab=TRIM1_P}
N 200 -500 200 -500 {lab=TRIM1_P}
N 200 -440 200 -420 {lab=VSS}
C {lab_pin.sym} 200 -420 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 200 -470 0 1 {name=l16 lab=VSS}
N 160 -470 140 -470 {lab=TRIM1}
C {ipin.sym} 140 -470 0 0 {name=p4 lab=TRIM1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -530 0 0 {name=Ctrim0n model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -470 0 1 {name=Mtrim0n W=5 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1240 -500 0 0 {name=l17 lab=TRIM0_N}
N 1240 -500 1240 -500 {lab=TRIM0_N}
N 1240 -440 1240 -420 {lab=VSS}
C {lab_pin.sym} 1240 -420 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1240 -470 0 0 {name=l19 lab=VSS}
N 1280 -470 1300 -470 {lab=TRIM0}
C {lab_pin.sym} 1300 -470 0 1 {name=l20 lab=TRIM0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -530 0 0 {name=Ctrim1n model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -470 0 1 {name=Mtrim1n W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1400 -500 0 0 {name=l21 lab=TRIM1_N}
N 1400 -500 1400 -500 {lab=TRIM1_N}
N 1400 -440 1400 -420 {lab=VSS}
C {lab_pin.sym} 1400 -420 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1400 -470 0 0 {name=l23 lab=VSS}
N 1440 -470 1460 -470 {lab=TRIM1}
C {lab_pin.sym} 1460 -470 0 1 {name=l24 lab=TRIM1}
N 500 -560 360 -560 {lab=TANK_P}
N 360 -560 200 -560 {lab=TANK_P}
N 1100 -560 1240 -560 {lab=TANK_N}
N 1240 -560 1400 -560 {lab=TANK_N}
T {bit 0: Ctrim0 2.4x2.4 um, about 4% frequency step; Mtrim0 5 um keeps its on-state Q above 30} 160 -760 0 0 0.2 0.2 {}
T {bit 1: Ctrim1 3.4x3.4 um, about 8% frequency step; Mtrim1 10 um} 160 -735 0 0 0.2 0.2 {}
C {ipin.sym} -940 -300 0 0 {name=p5 lab=RF_G}
C {sky130_fd_pr/cap_mim_m3_1.sym} -840 -300 1 0 {name=Cblk model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
T {DC block, 2.05 pF, about 20x Cgs of M1} -920 -350 0 0 0.2 0.2 {}
N -940 -300 -870 -300 {lab=RF_G}
N -810 -300 -660 -300 {lab=GATE}
N -660 -300 -480 -300 {lab=GATE}
N -480 -300 300 -300 {lab=GATE}
N 300 -300 340 -300 {lab=GATE}
N 340 -300 460 -300 {lab=GATE}
C {lab_pin.sym} -660 -300 0 0 {name=l25 lab=GATE}
C {sky130_fd_pr/cap_mim_m3_1.sym} -660 -240 0 0 {name=Cmatch model=cap_mim_m3_1 W=2.8 L=2.8 MF=1 spiceprefix=X}
T {20 fF; with Cgs of M1 and the drawn gate wiring in series resonance with L1 at 4 GHz} -910 -140 0 0 0.2 0.2 {}
N -660 -300 -660 -270 {lab=GATE}
C {sky130_fd_pr/res_high_po.sym} -480 -240 0 0 {name=Rmatch W=0.69 L=1.8 model=res_high_po spiceprefix=X mult=1}
T {1.37 k, real part of the 50 ohm match} -520 -140 0 0 0.2 0.2 {}
N -480 -300 -480 -270 {lab=GATE}
C {lab_pin.sym} -500 -240 0 1 {name=l26 lab=VSS}
N -660 -210 -660 -180 {lab=BIAS}
N -480 -210 -480 -180 {lab=BIAS}
N -660 -180 -480 -180 {lab=BIAS}
N -480 -180 -300 -180 {lab=BIAS}
N -300 -180 -120 -180 {lab=BIAS}
N -120 -180 80 -180 {lab=BIAS}
N 80 -180 1180 -180 {lab=BIAS}
C {lab_pin.sym} -120 -180 0 0 {name=l27 lab=BIAS}
N 1180 -180 1180 -300 {lab=BIAS}
N 1180 -300 1140 -300 {lab=BIAS}
C {sky130_fd_pr/res_high_po.sym} -300 -150 2 0 {name=Rbias W=0.69 L=4 model=res_high_po spiceprefix=X mult=1}
T {2.4 k, gate bias settles in about 30 ns} -360 -50 0 0 0.2 0.2 {}
N -300 -180 -300 -180 {lab=BIAS}
N -300 -120 -300 -80 {lab=VB_LNA}
C {ipin.sym} -300 -80 0 0 {name=p6 lab=VB_LNA}
C {lab_pin.sym} -280 -150 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 -150 0 0 {name=Cby model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {1.8 pF, AC ground for M3 and the match} -160 -20 0 0 0.2 0.2 {}
N -120 -180 -120 -180 {lab=BIAS}
N -120 -120 -120 -100 {lab=VSS}
C {lab_pin.sym} -120 -100 0 1 {name=l29 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 60 -150 0 0 {name=Mpd W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pulls the bias to VSS in power-down} 100 -90 0 0 0.2 0.2 {}
N 80 -180 80 -180 {lab=BIAS}
N 80 -120 80 -100 {lab=VSS}
C {lab_pin.sym} 80 -100 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 80 -150 0 1 {name=l31 lab=VSS}
N 40 -150 20 -150 {lab=PD}
C {ipin.sym} 20 -150 0 0 {name=p7 lab=PD}
C {sky130_fd_pr/nfet_01v8.sym} 280 -380 0 0 {name=Mcomp W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MOS capacitor on the gate, see the note above} 130 -430 0 0 0.2 0.2 {}
N 300 -350 300 -300 {lab=GATE}
N 300 -410 340 -410 {lab=GATE}
N 340 -410 340 -300 {lab=GATE}
C {lab_pin.sym} 300 -380 0 1 {name=l32 lab=VSS}
N 260 -380 240 -380 {lab=CASCODE_B}
C {lab_pin.sym} 240 -380 0 0 {name=l33 lab=CASCODE_B}
C {sky130_fd_pr/pfet_01v8.sym} -700 60 0 0 {name=Mdrv1p W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {light load on EN_LNA} -670 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 180 0 0 {name=Mdrv1n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {light load on EN_LNA} -670 240 0 0 0.2 0.2 {}
N -680 30 -680 0 {lab=VDD}
C {lab_pin.sym} -680 0 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} -680 60 0 1 {name=l35 lab=VDD}
N -680 210 -680 240 {lab=VSS}
C {lab_pin.sym} -680 240 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} -680 180 0 1 {name=l37 lab=VSS}
N -680 90 -680 120 {lab=EN_LNA_B}
N -680 120 -680 150 {lab=EN_LNA_B}
N -680 120 -620 120 {lab=EN_LNA_B}
N -720 60 -740 60 {lab=EN_LNA}
N -740 60 -740 120 {lab=EN_LNA}
N -740 120 -740 180 {lab=EN_LNA}
N -740 180 -720 180 {lab=EN_LNA}
N -760 120 -740 120 {lab=EN_LNA}
C {ipin.sym} -760 120 0 0 {name=p8 lab=EN_LNA}
C {sky130_fd_pr/pfet_01v8.sym} -460 60 0 0 {name=Mdrv2p W=16 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cascode gates at 50% 0.13 ns after EN_LNA} -430 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -460 180 0 0 {name=Mdrv2n W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pulls both cascode gates to VSS} -430 240 0 0 0.2 0.2 {}
N -440 30 -440 0 {lab=VDD}
C {lab_pin.sym} -440 0 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} -440 60 0 1 {name=l39 lab=VDD}
N -440 210 -440 240 {lab=VSS}
C {lab_pin.sym} -440 240 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} -440 180 0 1 {name=l41 lab=VSS}
N -440 90 -440 120 {lab=CASCODE}
N -440 120 -440 150 {lab=CASCODE}
N -440 120 -380 120 {lab=CASCODE}
N -480 60 -500 60 {lab=EN_LNA_B}
N -500 60 -500 120 {lab=EN_LNA_B}
N -500 120 -500 180 {lab=EN_LNA_B}
N -500 180 -480 180 {lab=EN_LNA_B}
N -520 120 -500 120 {lab=EN_LNA_B}
N -620 120 -520 120 {lab=EN_LNA_B}
C {lab_pin.sym} -620 120 0 1 {name=l42 lab=EN_LNA_B}
C {sky130_fd_pr/pfet_01v8.sym} -220 60 0 0 {name=Mcomp_p W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {falls as MID_P rises} -190 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -220 180 0 0 {name=Mcomp_n W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {falls as MID_P rises} -190 240 0 0 0.2 0.2 {}
N -200 30 -200 0 {lab=VDD}
C {lab_pin.sym} -200 0 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} -200 60 0 1 {name=l44 lab=VDD}
N -200 210 -200 240 {lab=VSS}
C {lab_pin.sym} -200 240 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} -200 180 0 1 {name=l46 lab=VSS}
N -200 90 -200 120 {lab=CASCODE_B}
N -200 120 -200 150 {lab=CASCODE_B}
N -200 120 -140 120 {lab=CASCODE_B}
N -240 60 -260 60 {lab=CASCODE}
N -260 60 -260 120 {lab=CASCODE}
N -260 120 -260 180 {lab=CASCODE}
N -260 180 -240 180 {lab=CASCODE}
N -280 120 -260 120 {lab=CASCODE}
N -380 120 -280 120 {lab=CASCODE}
C {lab_pin.sym} -140 120 0 1 {name=l47 lab=CASCODE_B}
C {lab_pin.sym} -380 120 0 1 {name=l48 lab=CASCODE}
C {iopin.sym} -940 0 0 0 {name=p9 lab=VDD}
C {iopin.sym} -940 240 0 0 {name=p10 lab=VSS}
T {cascode-gate drivers} -760 -60 0 0 0.3 0.3 {}
T {wire load estimates} -940 330 0 0 0.3 0.3 {}
C {devices/capa.sym} -900 400 0 0 {name=CWrf value=10f}
C {lab_pin.sym} -900 370 0 0 {name=l49 lab=RF_G}
C {lab_pin.sym} -900 430 0 0 {name=l50 lab=VSS}
C {devices/capa.sym} -760 400 0 0 {name=CWtankp value=10f}
C {lab_pin.sym} -760 370 0 0 {name=l51 lab=TANK_P}
C {lab_pin.sym} -760 430 0 0 {name=l52 lab=VSS}
C {devices/capa.sym} -620 400 0 0 {name=CWtankn value=10f}
C {lab_pin.sym} -620 370 0 0 {name=l53 lab=TANK_N}
C {lab_pin.sym} -620 430 0 0 {name=l54 lab=VSS}
C {devices/capa.sym} -480 400 0 0 {name=CWgate value=2f}
C {lab_pin.sym} -480 370 0 0 {name=l55 lab=GATE}
C {lab_pin.sym} -480 430 0 0 {name=l56 lab=VSS}
C {devices/capa.sym} -340 400 0 0 {name=CWbias value=2f}
C {lab_pin.sym} -340 370 0 0 {name=l57 lab=BIAS}
C {lab_pin.sym} -340 430 0 0 {name=l58 lab=VSS}
C {devices/capa.sym} -200 400 0 0 {name=CWmidp value=2f}
C {lab_pin.sym} -200 370 0 0 {name=l59 lab=MID_P}
C {lab_pin.sym} -200 430 0 0 {name=l60 lab=VSS}
C {devices/capa.sym} -60 400 0 0 {name=CWmidn value=2f}
C {lab_pin.sym} -60 370 0 0 {name=l61 lab=MID_N}
C {lab_pin.sym} -60 430 0 0 {name=l62 lab=VSS}
C {devices/capa.sym} 80 400 0 0 {name=CWcascode value=2f}
C {lab_pin.sym} 80 370 0 0 {name=l63 lab=CASCODE}
C {lab_pin.sym} 80 430 0 0 {name=l64 lab=VSS}
C {devices/capa.sym} 220 400 0 0 {name=CWenlnab value=2f}
C {lab_pin.sym} 220 370 0 0 {name=l65 lab=EN_LNA_B}
C {lab_pin.sym} 220 430 0 0 {name=l66 lab=VSS}
C {devices/capa.sym} 360 400 0 0 {name=CWcascodeb value=2f}
C {lab_pin.sym} 360 370 0 0 {name=l67 lab=CASCODE_B}
C {lab_pin.sym} 360 430 0 0 {name=l68 lab=VSS}
C {devices/capa.sym} 500 400 0 0 {name=CWtrim0p value=2f}
C {lab_pin.sym} 500 370 0 0 {name=l69 lab=TRIM0_P}
C {lab_pin.sym} 500 430 0 0 {name=l70 lab=VSS}
C {devices/capa.sym} 640 400 0 0 {name=CWtrim0n value=2f}
C {lab_pin.sym} 640 370 0 0 {name=l71 lab=TRIM0_N}
C {lab_pin.sym} 640 430 0 0 {name=l72 lab=VSS}
C {devices/capa.sym} 780 400 0 0 {name=CWtrim1p value=2f}
C {lab_pin.sym} 780 370 0 0 {name=l73 lab=TRIM1_P}
C {lab_pin.sym} 780 430 0 0 {name=l74 lab=VSS}
C {devices/capa.sym} 920 400 0 0 {name=CWtrim1n value=2f}
C {lab_pin.sym} 920 370 0 0 {name=l75 lab=TRIM1_N}
C {lab_pin.sym} 920 430 0 0 {name=l76 lab=VSS}
C {devices/capa.sym} 1060 400 0 0 {name=CWenlna value=2f}
C {lab_pin.sym} 1060 370 0 0 {name=l77 lab=EN_LNA}
C {lab_pin.sym} 1060 430 0 0 {name=l78 lab=VSS}
C {devices/capa.sym} 1200 400 0 0 {name=CWtrim0 value=2f}
C {lab_pin.sym} 1200 370 0 0 {name=l79 lab=TRIM0}
C {lab_pin.sym} 1200 430 0 0 {name=l80 lab=VSS}
C {devices/capa.sym} 1340 400 0 0 {name=CWtrim1 value=2f}
C {lab_pin.sym} 1340 370 0 0 {name=l81 lab=TRIM1}
C {lab_pin.sym} 1340 430 0 0 {name=l82 lab=VSS}
C {devices/capa.sym} 1480 400 0 0 {name=CWvblna value=2f}
C {lab_pin.sym} 1480 370 0 0 {name=l83 lab=VB_LNA}
C {lab_pin.sym} 1480 430 0 0 {name=l84 lab=VSS}
C {devices/capa.sym} 1620 400 0 0 {name=CWpd value=2f}
C {lab_pin.sym} 1620 370 0 0 {name=l85 lab=PD}
C {lab_pin.sym} 1620 430 0 0 {name=l86 lab=VSS}