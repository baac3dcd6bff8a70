v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Correlator current memory (one per output)} 0 -200 0 0 0.6 0.6 {}
T {The tail pair M88/M89 stores the output's offset current on C14 while ZERO is high, then subtracts it through the cascode M91 while LINK steers into the output.} 0 -150 0 0 0.25 0.25 {}
T {Instantiated twice: xmemory_p on CORR_P, xmemory_n on CORR_N.} 0 -125 0 0 0.25 0.25 {}
N 100 80 3000 80 {}
N 100 1040 3000 1040 {}
C {iopin.sym} 100 80 0 1 {name=p1 lab=VDD}
C {iopin.sym} 100 1040 0 1 {name=p2 lab=VSS}
N 100 200 3000 200 {}
N 100 320 3000 320 {}
C {ipin.sym} 100 320 0 0 {name=p3 lab=VCM}
C {iopin.sym} 3000 200 0 0 {name=p4 lab=OUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 940 0 0 {name=M86 W=5 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {memory tail} 1675 954 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 820 0 0 {name=M87 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {memory tail switch} 1675 834 0 1 0.2 0.2 {}
N 1720 970 1720 1040 {}
N 1720 910 1720 850 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=M88 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {memory device} 1575 714 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 700 0 1 {name=M89 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {memory reference, holds the} 1925 714 0 0 0.2 0.2 {}
T {node at VCM} 1925 727 0 0 0.2 0.2 {}
N 1620 730 1620 760 {}
N 1620 760 1880 760 {}
N 1880 760 1880 730 {}
N 1720 790 1720 760 {}
C {lab_wire.sym} 1860 760 0 0 {name=l1 lab=MS}
C {lab_wire.sym} 1720 890 0 0 {name=l2 lab=MT}
C {sky130_fd_pr/nfet_01v8.sym} 1600 580 0 0 {name=M91 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {memory cascode} 1575 594 0 1 0.2 0.2 {}
N 1620 610 1620 670 {}
C {lab_wire.sym} 1620 650 0 0 {name=l3 lab=MD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 460 0 1 {name=M90 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {memory reference switch: no} 1925 474 0 0 0.2 0.2 {}
T {idle path} 1925 487 0 0 0.2 0.2 {}
N 1880 490 1880 670 {}
C {lab_wire.sym} 1880 600 0 0 {name=l4 lab=MR}
N 1880 430 1880 80 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 440 0 0 {name=M92 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {memory output switch} 1335 454 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 440 0 0 {name=M93 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {memory hold switch} 1595 454 0 1 0.2 0.2 {}
N 1620 550 1620 500 {}
N 1380 470 1380 500 {}
N 1380 500 1640 500 {}
N 1640 500 1640 470 {}
C {lab_wire.sym} 1600 500 0 0 {name=l5 lab=MC}
N 1380 410 1380 200 {}
N 1640 410 1640 320 {}
C {lab_pin.sym} 1680 940 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 1680 820 0 0 {name=l7 lab=EN_RX}
C {lab_pin.sym} 1580 580 0 0 {name=l8 lab=IB_CORR}
C {lab_pin.sym} 1340 440 0 0 {name=l9 lab=LINK}
C {lab_pin.sym} 1600 440 0 0 {name=l10 lab=LINK_B}
C {lab_pin.sym} 1920 460 0 1 {name=l11 lab=EN_RX_B}
N 1920 700 2020 700 {}
N 2020 700 2020 320 {}
C {lab_pin.sym} 1720 940 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 1720 820 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 1620 700 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1620 580 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1380 440 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 1640 440 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1880 700 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1880 460 0 0 {name=l19 lab=VDD}
N 1580 700 320 700 {}
C {lab_wire.sym} 1560 700 0 0 {name=l20 lab=MG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 860 0 0 {name=C14 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {memory hold} 1275 890 0 0 0.2 0.2 {}
N 1260 830 1260 700 {}
N 1260 890 1260 1040 {}
C {capa.sym} 1440 860 0 0 {name=CW13 value=16f}
T {wire load estimate} 1455 890 0 0 0.2 0.2 {}
N 1440 830 1440 700 {}
N 1440 890 1440 1040 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 500 0 0 {name=M94 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1080 500 2 1 {name=M95 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {M94, M95: auto-zero switch, minimum for injection} 800 545 0 0 0.2 0.2 {}
N 840 470 1100 470 {}
N 840 530 1100 530 {}
N 840 470 840 200 {}
N 840 530 840 700 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 500 0 0 {name=M96 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 560 500 2 1 {name=M97 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {M96, M97: presets the memory while idle; lvt nmos conducts at mid-rail at ss_cold} 280 545 0 0 0.2 0.2 {}
N 320 470 580 470 {}
N 320 530 580 530 {}
N 320 470 320 320 {}
N 320 530 320 700 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2150 260 0 0 {name=M98 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2410 260 2 1 {name=M99 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {M98, M99: presets the output while idle; lvt nmos, as M96; 1 um clears an echo's residue within the idle time at ss_cold} 2130 305 0 0 0.2 0.2 {}
N 2170 230 2430 230 {}
N 2170 290 2430 290 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 260 0 0 {name=M100 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2860 260 2 1 {name=M101 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {M100, M101: reset to VCM} 2580 305 0 0 0.2 0.2 {}
N 2620 230 2880 230 {}
N 2620 290 2880 290 {}
N 2170 230 2170 200 {}
N 2170 290 2170 320 {}
N 2620 230 2620 200 {}
N 2620 290 2620 320 {}
C {lab_pin.sym} 800 500 0 0 {name=l21 lab=ZERO}
C {lab_pin.sym} 1060 500 0 0 {name=l22 lab=ZERO_B}
C {lab_pin.sym} 840 500 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1100 500 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 280 500 0 0 {name=l25 lab=IDLE}
C {lab_pin.sym} 540 500 0 0 {name=l26 lab=IDLE_B}
C {lab_pin.sym} 320 500 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 580 500 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 2130 260 0 0 {name=l29 lab=IDLE}
C {lab_pin.sym} 2390 260 0 0 {name=l30 lab=IDLE_B}
C {lab_pin.sym} 2170 260 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2430 260 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 2580 260 0 0 {name=l33 lab=RESET}
C {lab_pin.sym} 2840 260 0 0 {name=l34 lab=RESET_B}
C {lab_pin.sym} 2620 260 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 2880 260 0 1 {name=l36 lab=VDD}
C {ipin.sym} 100 -60 0 0 {name=p5 lab=VBN}
C {ipin.sym} 320 -60 0 0 {name=p6 lab=EN_RX}
C {ipin.sym} 540 -60 0 0 {name=p7 lab=IB_CORR}
C {ipin.sym} 760 -60 0 0 {name=p8 lab=EN_RX_B}
C {ipin.sym} 980 -60 0 0 {name=p9 lab=LINK}
C {ipin.sym} 1200 -60 0 0 {name=p10 lab=LINK_B}
C {ipin.sym} 1420 -60 0 0 {name=p11 lab=ZERO}
C {ipin.sym} 1640 -60 0 0 {name=p12 lab=ZERO_B}
C {ipin.sym} 1860 -60 0 0 {name=p13 lab=IDLE}
C {ipin.sym} 2080 -60 0 0 {name=p14 lab=IDLE_B}
C {ipin.sym} 2300 -60 0 0 {name=p15 lab=RESET}
C {ipin.sym} 2520 -60 0 0 {name=p16 lab=RESET_B}
