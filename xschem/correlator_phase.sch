v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Correlator phase logic} 0 -200 0 0 0.6 0.6 {}
T {ZERO auto-zeroes the memories while EN_RX is high and EN_LNA, INT and STB are low. IDLE presets outputs and memories while EN_RX and STB are low.} 0 -150 0 0 0.25 0.25 {}
T {RESET clears the outputs while EN_LNA is high and STB, INT and the late copy of INT are low. LINK steers the squarer into the outputs while STB is low and INT is high.} 0 -125 0 0 0.25 0.25 {}
N 60 0 60 900 {}
N 100 620 100 1520 {}
C {iopin.sym} 60 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 100 1520 0 1 {name=p2 lab=VSS}
N 60 0 4950 0 {}
N 100 620 4950 620 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 70 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {enable inverse} 375 84 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 550 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {enable inverse} 375 564 0 1 0.2 0.2 {}
N 420 40 420 0 {}
N 420 580 420 620 {}
N 420 100 420 520 {}
N 380 70 380 550 {}
C {lab_pin.sym} 420 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 420 550 0 1 {name=l2 lab=VSS}
N 200 310 380 310 {}
C {ipin.sym} 200 310 0 0 {name=p3 lab=EN_RX}
N 420 310 560 310 {}
C {opin.sym} 560 310 0 0 {name=p4 lab=EN_RX_B}
C {sky130_fd_pr/pfet_01v8.sym} 950 70 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {LNA enable inverse} 925 84 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 550 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {LNA enable inverse} 925 564 0 1 0.2 0.2 {}
N 970 40 970 0 {}
N 970 580 970 620 {}
N 970 100 970 520 {}
N 930 70 930 550 {}
C {lab_pin.sym} 970 70 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 970 550 0 1 {name=l4 lab=VSS}
N 800 310 930 310 {}
C {ipin.sym} 800 310 0 0 {name=p5 lab=EN_LNA}
N 970 310 1070 310 {}
C {lab_pin.sym} 1070 310 0 1 {name=l5 lab=EN_LNA_B}
C {sky130_fd_pr/pfet_01v8.sym} 1350 70 0 0 {name=M8 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {no other phase} 1325 84 0 1 0.2 0.2 {}
C {lab_pin.sym} 1370 70 0 1 {name=l6 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1350 180 0 0 {name=M9 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {no other phase} 1325 194 0 1 0.2 0.2 {}
C {lab_pin.sym} 1370 180 0 1 {name=l7 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1350 290 0 0 {name=M10 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {no other phase} 1325 304 0 1 0.2 0.2 {}
C {lab_pin.sym} 1370 290 0 1 {name=l8 lab=VDD}
N 1370 40 1370 0 {}
N 1370 100 1370 150 {}
C {lab_wire.sym} 1370 125 0 0 {name=l9 lab=QUIET_P1}
N 1370 210 1370 260 {}
C {lab_wire.sym} 1370 235 0 0 {name=l10 lab=QUIET_P2}
C {sky130_fd_pr/nfet_01v8.sym} 1350 550 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {no other phase} 1325 564 0 1 0.2 0.2 {}
N 1370 580 1370 620 {}
N 1370 520 1370 480 {}
C {lab_pin.sym} 1370 550 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1670 550 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {no other phase} 1645 564 0 1 0.2 0.2 {}
N 1690 580 1690 620 {}
N 1690 520 1690 480 {}
C {lab_pin.sym} 1690 550 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1990 550 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {no other phase} 1965 564 0 1 0.2 0.2 {}
N 2010 580 2010 620 {}
N 2010 520 2010 480 {}
C {lab_pin.sym} 2010 550 0 1 {name=l13 lab=VSS}
N 1370 320 1370 480 {}
N 1370 480 2010 480 {}
C {lab_pin.sym} 1330 550 0 0 {name=l14 lab=EN_LNA}
C {lab_pin.sym} 1650 550 0 0 {name=l15 lab=INT}
C {lab_pin.sym} 1970 550 0 0 {name=l16 lab=STB}
C {lab_pin.sym} 1330 70 0 0 {name=l17 lab=EN_LNA}
C {lab_pin.sym} 1330 180 0 0 {name=l18 lab=INT}
C {lab_pin.sym} 1330 290 0 0 {name=l19 lab=STB}
N 2010 480 2110 480 {}
C {lab_pin.sym} 2110 480 0 1 {name=l20 lab=QUIET}
C {sky130_fd_pr/pfet_01v8.sym} 2400 70 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {auto-zero phase} 2375 84 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 70 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {auto-zero phase} 2695 84 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 430 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {auto-zero phase} 2375 444 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 550 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {auto-zero phase} 2375 564 0 1 0.2 0.2 {}
N 2420 40 2420 0 {}
N 2740 40 2740 0 {}
N 2420 580 2420 620 {}
N 2420 100 2420 150 {}
N 2420 150 2740 150 {}
N 2740 150 2740 100 {}
N 2420 150 2420 400 {}
N 2420 460 2420 520 {}
C {lab_wire.sym} 2420 490 0 0 {name=l21 lab=ZERO_B_S}
C {lab_pin.sym} 2420 70 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 2740 70 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 2420 430 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 2420 550 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 2380 430 0 0 {name=l26 lab=EN_RX}
C {lab_pin.sym} 2380 550 0 0 {name=l27 lab=QUIET}
C {lab_pin.sym} 2380 70 0 0 {name=l28 lab=EN_RX}
C {lab_pin.sym} 2700 70 0 0 {name=l29 lab=QUIET}
C {sky130_fd_pr/pfet_01v8.sym} 3120 70 0 0 {name=M16 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {auto-zero drive} 3095 84 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 550 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {auto-zero drive} 3095 564 0 1 0.2 0.2 {}
N 3140 40 3140 0 {}
N 3140 580 3140 620 {}
N 3140 100 3140 520 {}
N 3100 70 3100 550 {}
C {lab_pin.sym} 3140 70 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 3140 550 0 1 {name=l31 lab=VSS}
N 2740 150 3100 150 {}
N 2780 150 2780 110 {}
C {opin.sym} 2780 110 0 0 {name=p6 lab=ZERO_B}
C {capa.sym} 2840 220 0 0 {name=CW26 value=96f}
T {wire load estimate} 2855 260 0 0 0.2 0.2 {}
N 2840 190 2840 150 {}
N 2840 250 2840 270 {}
C {lab_pin.sym} 2840 270 0 0 {name=l32 lab=VSS}
N 3140 310 3280 310 {}
C {opin.sym} 3280 310 0 0 {name=p7 lab=ZERO}
C {capa.sym} 3200 380 0 0 {name=CW25 value=95f}
T {wire load estimate} 3215 420 0 0 0.2 0.2 {}
N 3200 350 3200 310 {}
N 3200 410 3200 430 {}
C {lab_pin.sym} 3200 430 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3560 70 0 0 {name=M38 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {INT inverse, drives the hold gate} 3535 84 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3560 550 0 0 {name=M37 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {INT inverse, drives the hold gate} 3535 564 0 1 0.2 0.2 {}
N 3580 40 3580 0 {}
N 3580 580 3580 620 {}
N 3580 100 3580 520 {}
N 3540 70 3540 550 {}
C {lab_pin.sym} 3580 70 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 3580 550 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 3540 310 0 0 {name=l36 lab=INT}
N 3580 310 3680 310 {}
C {lab_pin.sym} 3680 310 0 1 {name=l37 lab=INT_B}
C {sky130_fd_pr/pfet_01v8.sym} 3960 70 0 0 {name=M41 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {hold from INT falling, fast} 3935 84 0 1 0.2 0.2 {}
T {edge into 130 fF of drawn wiring} 3935 97 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4280 70 0 0 {name=M42 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {hold from INT falling, fast} 4255 84 0 1 0.2 0.2 {}
T {edge into 130 fF of drawn wiring} 4255 97 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3960 430 0 0 {name=M39 W=12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {hold from INT falling, fast} 3935 444 0 1 0.2 0.2 {}
T {edge into 130 fF of drawn wiring} 3935 457 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3960 550 0 0 {name=M40 W=12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {hold from INT falling, fast} 3935 564 0 1 0.2 0.2 {}
T {edge into 130 fF of drawn wiring} 3935 577 0 1 0.2 0.2 {}
N 3980 40 3980 0 {}
N 4300 40 4300 0 {}
N 3980 580 3980 620 {}
N 3980 100 3980 150 {}
N 3980 150 4300 150 {}
N 4300 150 4300 100 {}
N 3980 150 3980 400 {}
N 3980 460 3980 520 {}
C {lab_wire.sym} 3980 490 0 0 {name=l38 lab=LINK_S}
C {lab_pin.sym} 3980 70 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 4300 70 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 3980 430 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 3980 550 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 3940 430 0 0 {name=l43 lab=STB}
C {lab_pin.sym} 3940 550 0 0 {name=l44 lab=INT_B}
C {lab_pin.sym} 3940 70 0 0 {name=l45 lab=STB}
C {lab_pin.sym} 4260 70 0 0 {name=l46 lab=INT_B}
C {sky130_fd_pr/pfet_01v8.sym} 4660 70 0 0 {name=M44 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {hold inverse, drives both} 4635 84 0 1 0.2 0.2 {}
T {steering pairs} 4635 97 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4660 550 0 0 {name=M43 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {hold inverse, drives both} 4635 564 0 1 0.2 0.2 {}
T {steering pairs} 4635 577 0 1 0.2 0.2 {}
N 4680 40 4680 0 {}
N 4680 580 4680 620 {}
N 4680 100 4680 520 {}
N 4640 70 4640 550 {}
C {lab_pin.sym} 4680 70 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 4680 550 0 1 {name=l48 lab=VSS}
N 4300 150 4640 150 {}
N 4340 150 4340 110 {}
C {opin.sym} 4340 110 0 0 {name=p8 lab=LINK}
C {capa.sym} 4400 220 0 0 {name=CW29 value=155f}
T {wire load estimate} 4415 260 0 0 0.2 0.2 {}
N 4400 190 4400 150 {}
N 4400 250 4400 270 {}
C {lab_pin.sym} 4400 270 0 0 {name=l49 lab=VSS}
N 4680 310 4820 310 {}
C {opin.sym} 4820 310 0 0 {name=p9 lab=LINK_B}
C {capa.sym} 4740 380 0 0 {name=CW30 value=122f}
T {wire load estimate} 4755 420 0 0 0.2 0.2 {}
N 4740 350 4740 310 {}
N 4740 410 4740 430 {}
C {lab_pin.sym} 4740 430 0 0 {name=l50 lab=VSS}
T {M39 to M42: the hold edge must reach both steering pairs together. With minimum gates the pmos half kept charging both nodes} 3860 660 0 0 0.2 0.2 {}
T {after the nmos half was off, and the common mode rose 0.22 V while the comparator decided.} 3860 675 0 0 0.2 0.2 {}
N 60 900 4950 900 {}
N 100 1520 4950 1520 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 970 0 0 {name=M18 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {slow on purpose: delays INT} 375 984 0 1 0.2 0.2 {}
T {falling} 375 997 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1450 0 0 {name=M17 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {slow on purpose: delays INT} 375 1464 0 1 0.2 0.2 {}
T {falling} 375 1477 0 1 0.2 0.2 {}
N 420 940 420 900 {}
N 420 1480 420 1520 {}
N 420 1000 420 1420 {}
N 380 970 380 1450 {}
C {lab_pin.sym} 420 970 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 420 1450 0 1 {name=l52 lab=VSS}
N 200 1210 380 1210 {}
C {ipin.sym} 200 1210 0 0 {name=p10 lab=INT}
C {ipin.sym} 200 1050 0 0 {name=p11 lab=STB}
C {sky130_fd_pr/pfet_01v8.sym} 900 970 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {delay restore} 875 984 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1450 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {delay restore} 875 1464 0 1 0.2 0.2 {}
N 920 940 920 900 {}
N 920 1480 920 1520 {}
N 920 1000 920 1420 {}
N 880 970 880 1450 {}
C {lab_pin.sym} 920 970 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 920 1450 0 1 {name=l54 lab=VSS}
N 420 1210 880 1210 {}
C {lab_wire.sym} 560 1210 0 0 {name=l55 lab=INT_SLOW_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1300 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
T {delay load} 635 1340 0 0 0.2 0.2 {}
N 620 1270 620 1210 {}
N 620 1330 620 1350 {}
C {lab_pin.sym} 620 1350 0 0 {name=l56 lab=VSS}
N 920 1210 1080 1210 {}
C {lab_pin.sym} 1080 1210 0 1 {name=l57 lab=INT_LATE}
C {capa.sym} 980 1280 0 0 {name=CW35 value=64f}
T {wire load estimate} 995 1320 0 0 0.2 0.2 {}
N 980 1250 980 1210 {}
N 980 1310 980 1330 {}
C {lab_pin.sym} 980 1330 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1360 970 0 0 {name=M25 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reset phase} 1335 984 0 1 0.2 0.2 {}
C {lab_pin.sym} 1380 970 0 1 {name=l59 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1080 0 0 {name=M26 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reset phase} 1335 1094 0 1 0.2 0.2 {}
C {lab_pin.sym} 1380 1080 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1190 0 0 {name=M27 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reset phase} 1335 1204 0 1 0.2 0.2 {}
C {lab_pin.sym} 1380 1190 0 1 {name=l61 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1300 0 0 {name=M28 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reset phase} 1335 1314 0 1 0.2 0.2 {}
C {lab_pin.sym} 1380 1300 0 1 {name=l62 lab=VDD}
N 1380 940 1380 900 {}
N 1380 1000 1380 1050 {}
C {lab_wire.sym} 1380 1025 0 0 {name=l63 lab=RESET_P1}
N 1380 1110 1380 1160 {}
C {lab_wire.sym} 1380 1135 0 0 {name=l64 lab=RESET_P2}
N 1380 1220 1380 1270 {}
C {lab_wire.sym} 1380 1245 0 0 {name=l65 lab=RESET_P3}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1450 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reset phase} 1335 1464 0 1 0.2 0.2 {}
N 1380 1480 1380 1520 {}
N 1380 1420 1380 1380 {}
C {lab_pin.sym} 1380 1450 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1450 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reset phase} 1655 1464 0 1 0.2 0.2 {}
N 1700 1480 1700 1520 {}
N 1700 1420 1700 1380 {}
C {lab_pin.sym} 1700 1450 0 1 {name=l67 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1450 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reset phase} 1975 1464 0 1 0.2 0.2 {}
N 2020 1480 2020 1520 {}
N 2020 1420 2020 1380 {}
C {lab_pin.sym} 2020 1450 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2320 1450 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reset phase} 2295 1464 0 1 0.2 0.2 {}
N 2340 1480 2340 1520 {}
N 2340 1420 2340 1380 {}
C {lab_pin.sym} 2340 1450 0 1 {name=l69 lab=VSS}
N 1380 1330 1380 1380 {}
N 1380 1380 2340 1380 {}
C {lab_pin.sym} 1340 1450 0 0 {name=l70 lab=EN_LNA_B}
C {lab_pin.sym} 1660 1450 0 0 {name=l71 lab=STB}
C {lab_pin.sym} 1980 1450 0 0 {name=l72 lab=INT}
C {lab_pin.sym} 2300 1450 0 0 {name=l73 lab=INT_LATE}
C {lab_pin.sym} 1340 970 0 0 {name=l74 lab=EN_LNA_B}
C {lab_pin.sym} 1340 1080 0 0 {name=l75 lab=STB}
C {lab_pin.sym} 1340 1190 0 0 {name=l76 lab=INT}
C {lab_pin.sym} 1340 1300 0 0 {name=l77 lab=INT_LATE}
C {sky130_fd_pr/pfet_01v8.sym} 2660 970 0 0 {name=M36 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reset inverse} 2635 984 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2660 1450 0 0 {name=M35 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reset inverse} 2635 1464 0 1 0.2 0.2 {}
N 2680 940 2680 900 {}
N 2680 1480 2680 1520 {}
N 2680 1000 2680 1420 {}
N 2640 970 2640 1450 {}
C {lab_pin.sym} 2680 970 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 2680 1450 0 1 {name=l79 lab=VSS}
N 2340 1380 2640 1380 {}
N 2380 1380 2380 1340 {}
C {opin.sym} 2380 1340 0 0 {name=p12 lab=RESET}
C {capa.sym} 2440 1450 0 0 {name=CW27 value=96f}
T {wire load estimate} 2455 1490 0 0 0.2 0.2 {}
N 2440 1420 2440 1380 {}
N 2440 1480 2440 1500 {}
C {lab_pin.sym} 2440 1500 0 0 {name=l80 lab=VSS}
N 2680 1210 2820 1210 {}
C {opin.sym} 2820 1210 0 0 {name=p13 lab=RESET_B}
C {capa.sym} 2740 1280 0 0 {name=CW28 value=79f}
T {wire load estimate} 2755 1320 0 0 0.2 0.2 {}
N 2740 1250 2740 1210 {}
N 2740 1310 2740 1330 {}
C {lab_pin.sym} 2740 1330 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3160 970 0 0 {name=M31 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {idle: outputs and memory} 3135 984 0 1 0.2 0.2 {}
T {preset to VCM} 3135 997 0 1 0.2 0.2 {}
C {lab_pin.sym} 3180 970 0 1 {name=l82 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3160 1080 0 0 {name=M32 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {idle: outputs and memory} 3135 1094 0 1 0.2 0.2 {}
T {preset to VCM} 3135 1107 0 1 0.2 0.2 {}
C {lab_pin.sym} 3180 1080 0 1 {name=l83 lab=VDD}
N 3180 940 3180 900 {}
N 3180 1000 3180 1050 {}
C {lab_wire.sym} 3180 1025 0 0 {name=l84 lab=IDLE_P1}
C {sky130_fd_pr/nfet_01v8.sym} 3160 1450 0 0 {name=M29 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {idle: outputs and memory} 3135 1464 0 1 0.2 0.2 {}
T {preset to VCM} 3135 1477 0 1 0.2 0.2 {}
N 3180 1480 3180 1520 {}
N 3180 1420 3180 1380 {}
C {lab_pin.sym} 3180 1450 0 1 {name=l85 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3480 1450 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {idle: outputs and memory} 3455 1464 0 1 0.2 0.2 {}
T {preset to VCM} 3455 1477 0 1 0.2 0.2 {}
N 3500 1480 3500 1520 {}
N 3500 1420 3500 1380 {}
C {lab_pin.sym} 3500 1450 0 1 {name=l86 lab=VSS}
N 3180 1110 3180 1380 {}
N 3180 1380 3500 1380 {}
C {lab_pin.sym} 3140 1450 0 0 {name=l87 lab=EN_RX}
C {lab_pin.sym} 3460 1450 0 0 {name=l88 lab=STB}
C {lab_pin.sym} 3140 970 0 0 {name=l89 lab=EN_RX}
C {lab_pin.sym} 3140 1080 0 0 {name=l90 lab=STB}
C {sky130_fd_pr/pfet_01v8.sym} 3820 970 0 0 {name=M34 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {idle inverse} 3795 984 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3820 1450 0 0 {name=M33 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {idle inverse} 3795 1464 0 1 0.2 0.2 {}
N 3840 940 3840 900 {}
N 3840 1480 3840 1520 {}
N 3840 1000 3840 1420 {}
N 3800 970 3800 1450 {}
C {lab_pin.sym} 3840 970 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 3840 1450 0 1 {name=l92 lab=VSS}
N 3500 1380 3800 1380 {}
N 3540 1380 3540 1340 {}
C {opin.sym} 3540 1340 0 0 {name=p14 lab=IDLE}
C {capa.sym} 3600 1450 0 0 {name=CW41 value=101f}
T {wire load estimate} 3615 1490 0 0 0.2 0.2 {}
N 3600 1420 3600 1380 {}
N 3600 1480 3600 1500 {}
C {lab_pin.sym} 3600 1500 0 0 {name=l93 lab=VSS}
N 3840 1210 3980 1210 {}
C {opin.sym} 3980 1210 0 0 {name=p15 lab=IDLE_B}
C {capa.sym} 3900 1280 0 0 {name=CW42 value=87f}
T {wire load estimate} 3915 1320 0 0 0.2 0.2 {}
N 3900 1250 3900 1210 {}
N 3900 1310 3900 1330 {}
C {lab_pin.sym} 3900 1330 0 0 {name=l94 lab=VSS}
