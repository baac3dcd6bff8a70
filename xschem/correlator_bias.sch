v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Correlator bias ladders and common-mode loop} 200 200 0 0 0.6 0.6 {}
T {IB_CORR flows down the nmos ladder into the diode M45; M46 mirrors it through the pmos ladder. The taps set the squarer's gate and cascode biases.} 200 250 0 0 0.25 0.25 {}
T {The sense pair M83, M84 against M85 steers the common-mode diode M76 so that the mean of CORR_P and CORR_N follows VCM. The loop runs in idle too, where the idle switches hold both outputs at VCM, so VBP_T starts each frame at its level.} 200 275 0 0 0.25 0.25 {}
N 200 400 3000 400 {}
N 200 1440 3000 1440 {}
C {iopin.sym} 200 400 0 1 {name=p1 lab=VDD}
C {iopin.sym} 200 1440 0 1 {name=p2 lab=VSS}
C {ipin.sym} 200 520 0 0 {name=p3 lab=IB_CORR}
N 200 520 600 520 {}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=R3 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
T {ladder step, sets the quad} 415 630 0 0 0.2 0.2 {}
T {drop; the top is the cascode} 415 643 0 0 0.2 0.2 {}
T {bias} 415 656 0 0 0.2 0.2 {}
N 400 570 400 520 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {cascode bias decoupling} 615 640 0 0 0.2 0.2 {}
N 600 570 600 520 {}
N 600 630 600 650 {}
C {lab_pin.sym} 600 650 0 0 {name=l1 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 760 0 0 {name=R2 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
T {ladder step, sets the pair} 415 790 0 0 0.2 0.2 {}
T {drop} 415 803 0 0 0.2 0.2 {}
N 400 630 400 730 {}
N 400 680 700 680 {}
C {opin.sym} 700 680 0 0 {name=p4 lab=VBN2}
C {sky130_fd_pr/res_high_po.sym} 400 920 0 0 {name=R1 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
T {ladder step, sets the tail} 415 950 0 0 0.2 0.2 {}
T {drop} 415 963 0 0 0.2 0.2 {}
N 400 790 400 890 {}
N 400 840 700 840 {}
C {opin.sym} 700 840 0 0 {name=p5 lab=VBN1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 1240 0 0 {name=M45 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reference diode, mirror master} 355 1254 0 1 0.2 0.2 {}
N 400 950 400 1210 {}
N 360 1240 330 1240 {}
N 330 1240 330 1160 {}
N 330 1160 400 1160 {}
N 400 1270 400 1440 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 1240 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {tail gate decoupling} 595 1280 0 0 0.2 0.2 {}
N 580 1210 580 1100 {}
N 580 1270 580 1440 {}
N 400 1100 720 1100 {}
C {capa.sym} 720 1240 0 0 {name=CW37 value=181f}
T {wire load estimate} 735 1280 0 0 0.2 0.2 {}
N 720 1210 720 1100 {}
N 720 1270 720 1440 {}
N 330 1240 330 1360 {}
N 330 1360 3000 1360 {}
C {opin.sym} 3000 1360 0 0 {name=p6 lab=VBN}
C {sky130_fd_pr/pfet_01v8.sym} 980 540 0 0 {name=M47 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pmos mirror master} 955 554 0 1 0.2 0.2 {}
N 1000 510 1000 400 {}
C {sky130_fd_pr/res_high_po.sym} 1000 680 0 0 {name=R4 W=0.35 L=230 model=res_high_po spiceprefix=X mult=1}
T {lowers the master's drain to} 1015 710 0 0 0.2 0.2 {}
T {the tail's drop} 1015 723 0 0 0.2 0.2 {}
N 1000 570 1000 650 {}
C {lab_wire.sym} 1000 630 0 0 {name=l2 lab=VBP_D}
C {sky130_fd_pr/res_high_po.sym} 1000 840 0 0 {name=R5 W=0.35 L=136 model=res_high_po spiceprefix=X mult=1}
T {ladder step to the pmos pair} 1015 870 0 0 0.2 0.2 {}
T {gate} 1015 883 0 0 0.2 0.2 {}
N 1000 710 1000 810 {}
N 960 540 920 540 {}
N 920 540 920 760 {}
N 920 760 1000 760 {}
C {lab_wire.sym} 980 760 0 0 {name=l3 lab=VBP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 640 2 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {tail gate decoupling} 1155 680 0 0 0.2 0.2 {}
N 1140 610 1140 400 {}
N 1140 670 1140 760 {}
N 1140 760 1000 760 {}
C {capa.sym} 1300 840 0 0 {name=CW38 value=122f}
T {wire load estimate} 1315 880 0 0 0.2 0.2 {}
N 1300 810 1300 760 {}
N 1300 760 1140 760 {}
N 1300 870 1300 890 {}
C {lab_pin.sym} 1300 890 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 1000 0 0 {name=R6 W=0.35 L=57 model=res_high_po spiceprefix=X mult=1}
T {ladder step to the lvt cascode} 1015 1030 0 0 0.2 0.2 {}
T {gate} 1015 1043 0 0 0.2 0.2 {}
N 1000 870 1000 970 {}
N 1000 920 1400 920 {}
C {opin.sym} 1400 920 0 0 {name=p7 lab=VBP1}
C {sky130_fd_pr/res_high_po.sym} 1000 1160 0 0 {name=R7 W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
T {short step: quad gate just} 1015 1190 0 0 0.2 0.2 {}
T {under the cascode gate} 1015 1203 0 0 0.2 0.2 {}
N 1000 1030 1000 1130 {}
N 1000 1080 1400 1080 {}
C {opin.sym} 1400 1080 0 0 {name=p8 lab=VCP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1150 0 0 {name=C5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {cascode bias decoupling} 1275 1190 0 0 0.2 0.2 {}
N 1260 1120 1260 1080 {}
N 1260 1180 1260 1200 {}
C {lab_pin.sym} 1260 1200 0 0 {name=l5 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 1300 0 0 {name=M46 W=1.2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pmos ladder current, always on} 955 1314 0 1 0.2 0.2 {}
N 1000 1190 1000 1270 {}
N 1000 1230 1400 1230 {}
C {opin.sym} 1400 1230 0 0 {name=p9 lab=VBP2}
N 960 1300 960 1360 {}
N 1000 1330 1000 1350 {}
C {lab_pin.sym} 1000 1350 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1000 0 0 {name=M83 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {common-mode sense, W with} 1675 1014 0 1 0.2 0.2 {}
T {its tail current} 1675 1027 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2060 1000 0 0 {name=M84 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {common-mode sense, W with} 2035 1014 0 1 0.2 0.2 {}
T {its tail current} 2035 1027 0 1 0.2 0.2 {}
C {ipin.sym} 1680 1000 0 0 {name=p10 lab=CORR_P}
C {ipin.sym} 2040 1000 0 0 {name=p11 lab=CORR_N}
N 1720 970 1720 400 {}
N 2080 970 2080 400 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2280 1000 0 1 {name=M85 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {common-mode reference} 2305 1014 0 0 0.2 0.2 {}
C {ipin.sym} 2300 1000 0 1 {name=p12 lab=VCM}
N 1720 1030 1720 1080 {}
N 1720 1080 2260 1080 {}
N 2260 1080 2260 1030 {}
N 2080 1030 2080 1080 {}
C {lab_wire.sym} 2220 1080 0 0 {name=l7 lab=CMS}
N 2020 1260 2020 1080 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1290 0 0 {name=M81 W=3.2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sense pair tail: low gain, so the loop stays damped while the memories hold} 1975 1304 0 1 0.2 0.2 {}
N 1980 1290 1980 1360 {}
N 2020 1320 2020 1340 {}
C {lab_pin.sym} 2020 1340 0 0 {name=l9 lab=VSS}
C {capa.sym} 2160 1180 0 0 {name=CW40 value=21f}
T {wire load estimate} 2175 1220 0 0 0.2 0.2 {}
N 2160 1150 2160 1080 {}
N 2160 1210 2160 1230 {}
C {lab_pin.sym} 2160 1230 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2240 780 0 0 {name=M77 W=6.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pair replica: the diode sees} 2215 794 0 1 0.2 0.2 {}
T {the tail's drain voltage} 2215 807 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 640 0 0 {name=M76 W=25.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {common-mode diode} 2215 654 0 1 0.2 0.2 {}
N 2260 610 2260 400 {}
N 2260 670 2260 750 {}
C {lab_wire.sym} 2260 700 0 0 {name=l11 lab=VBP_TY}
N 2260 810 2260 970 {}
N 2220 640 2140 640 {}
N 2140 640 2140 880 {}
N 2140 880 2260 880 {}
C {lab_pin.sym} 2220 780 0 0 {name=l12 lab=VBP1}
N 2260 880 3000 880 {}
C {opin.sym} 3000 880 0 0 {name=p14 lab=VBP_T}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 1260 0 0 {name=M78 W=3.2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {fixed share of the diode current,} 2495 1274 0 1 0.2 0.2 {}
T {for the smaller sense tail} 2495 1287 0 1 0.2 0.2 {}
N 2540 1230 2540 880 {}
N 2540 1290 2540 1310 {}
C {lab_pin.sym} 2540 1310 0 0 {name=l14 lab=VSS}
N 2500 1260 2500 1360 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2820 1260 0 0 {name=M80 W=1.6 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {static share of the diode} 2795 1274 0 1 0.2 0.2 {}
T {current, with M78 centres} 2795 1287 0 1 0.2 0.2 {}
T {the loop at VCM} 2795 1300 0 1 0.2 0.2 {}
N 2840 1230 2840 880 {}
N 2840 1290 2840 1310 {}
C {lab_pin.sym} 2840 1310 0 0 {name=l16 lab=VSS}
N 2800 1260 2800 1360 {}
C {capa.sym} 2940 960 0 0 {name=CW39 value=74f}
T {wire load estimate} 2955 1000 0 0 0.2 0.2 {}
N 2940 930 2940 880 {}
N 2940 990 2940 1010 {}
C {lab_pin.sym} 2940 1010 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 400 1240 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1000 1300 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1000 540 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 2260 640 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 2260 780 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 2540 1260 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2840 1260 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 2020 1290 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1720 1000 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 2080 1000 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 2260 1000 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 380 920 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 380 760 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 980 680 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 980 840 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 980 1000 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 980 1160 0 0 {name=l37 lab=VSS}
