v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with preamplifier} -600 -520 0 0 0.5 0.5 {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=AMP_OUT}
C {ipin.sym} -600 -240 0 0 {name=p2 lab=VTH}
C {ipin.sym} -600 -280 0 0 {name=p3 lab=STB}
C {opin.sym} -600 -320 0 0 {name=p4 lab=COMP}
C {iopin.sym} -600 -360 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MS1N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=STROBE_B}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=STB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {strobe input, light load on the 1 k source} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MS1P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 30 0 1 {name=l5 lab=STROBE_B}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=STB}
C {lab_pin.sym} 340 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VDD}
T {strobe input, light load on the 1 k source} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MS2N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=PRE_ON}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=STROBE_B}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {drives preamp tail and compensation} 580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MS2P W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 30 0 1 {name=l13 lab=PRE_ON}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=STROBE_B}
C {lab_pin.sym} 980 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
T {drives preamp tail and compensation} 900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MD1N W=0.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=DELAY1}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=PRE_ON}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VSS}
T {latch delay, lets the preamp settle} 1220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MD1P W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 30 0 1 {name=l21 lab=DELAY1}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=PRE_ON}
C {lab_pin.sym} 1620 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=VDD}
T {latch delay, lets the preamp settle} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=MD2N W=0.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 -30 0 1 {name=l25 lab=DELAY2}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=DELAY1}
C {lab_pin.sym} 1940 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1940 0 0 1 {name=l28 lab=VSS}
T {latch delay, lets the preamp settle} 1860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=MD2P W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2260 30 0 1 {name=l29 lab=DELAY2}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=DELAY1}
C {lab_pin.sym} 2260 -30 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 2260 0 0 1 {name=l32 lab=VDD}
T {latch delay, lets the preamp settle} 2180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MD3N W=0.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 0 1 {name=l33 lab=DELAY3}
C {lab_pin.sym} -20 320 0 0 {name=l34 lab=DELAY2}
C {lab_pin.sym} 20 350 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 320 0 1 {name=l36 lab=VSS}
T {latch delay, lets the preamp settle} -60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 320 0 0 {name=MD3P W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 350 0 1 {name=l37 lab=DELAY3}
C {lab_pin.sym} 300 320 0 0 {name=l38 lab=DELAY2}
C {lab_pin.sym} 340 290 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 340 320 0 1 {name=l40 lab=VDD}
T {latch delay, lets the preamp settle} 260 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 320 0 0 {name=MD4N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 290 0 1 {name=l41 lab=LATCH_CLOCK}
C {lab_pin.sym} 620 320 0 0 {name=l42 lab=DELAY3}
C {lab_pin.sym} 660 350 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 660 320 0 1 {name=l44 lab=VSS}
T {drives latch tail and resets} 580 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 320 0 0 {name=MD4P W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 350 0 1 {name=l45 lab=LATCH_CLOCK}
C {lab_pin.sym} 940 320 0 0 {name=l46 lab=DELAY3}
C {lab_pin.sym} 980 290 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 980 320 0 1 {name=l48 lab=VDD}
T {drives latch tail and resets} 900 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 320 0 0 {name=MA6 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 290 0 1 {name=l49 lab=PRE_A}
C {lab_pin.sym} 1260 320 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 1300 350 0 1 {name=l51 lab=CASCODE_A}
C {lab_pin.sym} 1300 320 0 1 {name=l52 lab=VSS}
T {cascode, blocks latch kickback} 1220 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 320 0 0 {name=MA7 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 290 0 1 {name=l53 lab=PRE_T}
C {lab_pin.sym} 1580 320 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1620 350 0 1 {name=l55 lab=CASCODE_T}
C {lab_pin.sym} 1620 320 0 1 {name=l56 lab=VSS}
T {cascode, blocks latch kickback} 1540 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 320 0 0 {name=MA1 W=4.0 L=0.3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 290 0 1 {name=l57 lab=CASCODE_A}
C {lab_pin.sym} 1900 320 0 0 {name=l58 lab=AMP_OUT}
C {lab_pin.sym} 1940 350 0 1 {name=l59 lab=PRE_TAIL}
C {lab_pin.sym} 1940 320 0 1 {name=l60 lab=VSS}
T {preamp pair, area for offset} 1860 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 320 0 0 {name=MA2 W=4.0 L=0.3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2260 290 0 1 {name=l61 lab=CASCODE_T}
C {lab_pin.sym} 2220 320 0 0 {name=l62 lab=VTH}
C {lab_pin.sym} 2260 350 0 1 {name=l63 lab=PRE_TAIL}
C {lab_pin.sym} 2260 320 0 1 {name=l64 lab=VSS}
T {preamp pair, area for offset} 2180 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MA3 W=1.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 610 0 1 {name=l65 lab=PRE_TAIL}
C {lab_pin.sym} -20 640 0 0 {name=l66 lab=PRE_ON}
C {lab_pin.sym} 20 670 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 640 0 1 {name=l68 lab=VSS}
T {preamp switch, sets its current} -60 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 640 0 0 {name=MA4 W=4.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 670 0 1 {name=l69 lab=PRE_A}
C {lab_pin.sym} 300 640 0 0 {name=l70 lab=PRE_A}
C {lab_pin.sym} 340 610 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 340 640 0 1 {name=l72 lab=VDD}
T {diode load, gain near 3} 260 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 640 0 0 {name=MA5 W=4.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 670 0 1 {name=l73 lab=PRE_T}
C {lab_pin.sym} 620 640 0 0 {name=l74 lab=PRE_T}
C {lab_pin.sym} 660 610 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 660 640 0 1 {name=l76 lab=VDD}
T {diode load, gain near 3} 580 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 640 0 0 {name=MK1 W=1.15 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 610 0 1 {name=l77 lab=DELAY2}
C {lab_pin.sym} 940 640 0 0 {name=l78 lab=AMP_OUT}
C {lab_pin.sym} 980 670 0 1 {name=l79 lab=DELAY2}
C {lab_pin.sym} 980 640 0 1 {name=l80 lab=VSS}
T {cancels preamp turn-on charge} 900 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 640 0 0 {name=MK2 W=1.15 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 610 0 1 {name=l81 lab=DELAY2}
C {lab_pin.sym} 1260 640 0 0 {name=l82 lab=VTH}
C {lab_pin.sym} 1300 670 0 1 {name=l83 lab=DELAY2}
C {lab_pin.sym} 1300 640 0 1 {name=l84 lab=VSS}
T {cancels preamp turn-on charge} 1220 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 640 0 0 {name=ML1 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 610 0 1 {name=l85 lab=SIDE_A}
C {lab_pin.sym} 1580 640 0 0 {name=l86 lab=PRE_A}
C {lab_pin.sym} 1620 670 0 1 {name=l87 lab=LATCH_TAIL}
C {lab_pin.sym} 1620 640 0 1 {name=l88 lab=VSS}
T {latch input pair} 1540 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 640 0 0 {name=ML2 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 610 0 1 {name=l89 lab=SIDE_T}
C {lab_pin.sym} 1900 640 0 0 {name=l90 lab=PRE_T}
C {lab_pin.sym} 1940 670 0 1 {name=l91 lab=LATCH_TAIL}
C {lab_pin.sym} 1940 640 0 1 {name=l92 lab=VSS}
T {latch input pair} 1860 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 640 0 0 {name=ML3 W=8.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2260 610 0 1 {name=l93 lab=LATCH_TAIL}
C {lab_pin.sym} 2220 640 0 0 {name=l94 lab=LATCH_CLOCK}
C {lab_pin.sym} 2260 670 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2260 640 0 1 {name=l96 lab=VSS}
T {latch tail} 2180 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=ML4 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 930 0 1 {name=l97 lab=OUT_A}
C {lab_pin.sym} -20 960 0 0 {name=l98 lab=OUT_T}
C {lab_pin.sym} 20 990 0 1 {name=l99 lab=SIDE_A}
C {lab_pin.sym} 20 960 0 1 {name=l100 lab=VSS}
T {cross-coupled pair} -60 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 960 0 0 {name=ML5 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 930 0 1 {name=l101 lab=OUT_T}
C {lab_pin.sym} 300 960 0 0 {name=l102 lab=OUT_A}
C {lab_pin.sym} 340 990 0 1 {name=l103 lab=SIDE_T}
C {lab_pin.sym} 340 960 0 1 {name=l104 lab=VSS}
T {cross-coupled pair} 260 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 960 0 0 {name=ML6 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 990 0 1 {name=l105 lab=OUT_A}
C {lab_pin.sym} 620 960 0 0 {name=l106 lab=OUT_T}
C {lab_pin.sym} 660 930 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 660 960 0 1 {name=l108 lab=VDD}
T {cross-coupled pair} 580 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 960 0 0 {name=ML7 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 990 0 1 {name=l109 lab=OUT_T}
C {lab_pin.sym} 940 960 0 0 {name=l110 lab=OUT_A}
C {lab_pin.sym} 980 930 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 980 960 0 1 {name=l112 lab=VDD}
T {cross-coupled pair} 900 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 960 0 0 {name=ML8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 990 0 1 {name=l113 lab=OUT_A}
C {lab_pin.sym} 1260 960 0 0 {name=l114 lab=LATCH_CLOCK}
C {lab_pin.sym} 1300 930 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 1300 960 0 1 {name=l116 lab=VDD}
T {reset} 1220 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 960 0 0 {name=ML9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 990 0 1 {name=l117 lab=OUT_T}
C {lab_pin.sym} 1580 960 0 0 {name=l118 lab=LATCH_CLOCK}
C {lab_pin.sym} 1620 930 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 1620 960 0 1 {name=l120 lab=VDD}
T {reset} 1540 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 960 0 0 {name=ML10 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 990 0 1 {name=l121 lab=SIDE_A}
C {lab_pin.sym} 1900 960 0 0 {name=l122 lab=LATCH_CLOCK}
C {lab_pin.sym} 1940 930 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 1940 960 0 1 {name=l124 lab=VDD}
T {reset} 1860 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 960 0 0 {name=ML11 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2260 990 0 1 {name=l125 lab=SIDE_T}
C {lab_pin.sym} 2220 960 0 0 {name=l126 lab=LATCH_CLOCK}
C {lab_pin.sym} 2260 930 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 2260 960 0 1 {name=l128 lab=VDD}
T {reset} 2180 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MO1N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1250 0 1 {name=l129 lab=COMP}
C {lab_pin.sym} -20 1280 0 0 {name=l130 lab=OUT_T}
C {lab_pin.sym} 20 1310 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 20 1280 0 1 {name=l132 lab=VSS}
T {output driver} -60 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1280 0 0 {name=MO1P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 1310 0 1 {name=l133 lab=COMP}
C {lab_pin.sym} 300 1280 0 0 {name=l134 lab=OUT_T}
C {lab_pin.sym} 340 1250 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 340 1280 0 1 {name=l136 lab=VDD}
T {output driver} 260 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1280 0 0 {name=MO2N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 1250 0 1 {name=l137 lab=COMP_B}
C {lab_pin.sym} 620 1280 0 0 {name=l138 lab=OUT_A}
C {lab_pin.sym} 660 1310 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 660 1280 0 1 {name=l140 lab=VSS}
T {balances the latch load} 580 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1280 0 0 {name=MO2P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 1310 0 1 {name=l141 lab=COMP_B}
C {lab_pin.sym} 940 1280 0 0 {name=l142 lab=OUT_A}
C {lab_pin.sym} 980 1250 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 980 1280 0 1 {name=l144 lab=VDD}
T {balances the latch load} 900 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1280 0 0 {name=C1 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 1250 0 1 {name=l145 lab=VTH}
C {lab_pin.sym} 1280 1310 0 1 {name=l146 lab=VSS}
T {threshold decoupling, 1 pF} 1220 1330 0 0 0.2 0.2 {}
C {capa.sym} 1600 1280 0 0 {name=CW1 value=2f}
C {lab_pin.sym} 1600 1250 0 1 {name=l147 lab=STROBE_B}
C {lab_pin.sym} 1600 1310 0 1 {name=l148 lab=VSS}
T {wire load estimate} 1540 1330 0 0 0.2 0.2 {}
C {capa.sym} 1920 1280 0 0 {name=CW2 value=2f}
C {lab_pin.sym} 1920 1250 0 1 {name=l149 lab=PRE_ON}
C {lab_pin.sym} 1920 1310 0 1 {name=l150 lab=VSS}
T {wire load estimate} 1860 1330 0 0 0.2 0.2 {}
C {capa.sym} 2240 1280 0 0 {name=CW3 value=2f}
C {lab_pin.sym} 2240 1250 0 1 {name=l151 lab=LATCH_CLOCK}
C {lab_pin.sym} 2240 1310 0 1 {name=l152 lab=VSS}
T {wire load estimate} 2180 1330 0 0 0.2 0.2 {}
C {capa.sym} 0 1600 0 0 {name=CW4 value=2f}
C {lab_pin.sym} 0 1570 0 1 {name=l153 lab=PRE_A}
C {lab_pin.sym} 0 1630 0 1 {name=l154 lab=VSS}
T {wire load estimate} -60 1650 0 0 0.2 0.2 {}
C {capa.sym} 320 1600 0 0 {name=CW5 value=2f}
C {lab_pin.sym} 320 1570 0 1 {name=l155 lab=PRE_T}
C {lab_pin.sym} 320 1630 0 1 {name=l156 lab=VSS}
T {wire load estimate} 260 1650 0 0 0.2 0.2 {}
C {capa.sym} 640 1600 0 0 {name=CW6 value=2f}
C {lab_pin.sym} 640 1570 0 1 {name=l157 lab=PRE_TAIL}
C {lab_pin.sym} 640 1630 0 1 {name=l158 lab=VSS}
T {wire load estimate} 580 1650 0 0 0.2 0.2 {}
C {capa.sym} 960 1600 0 0 {name=CW7 value=2f}
C {lab_pin.sym} 960 1570 0 1 {name=l159 lab=LATCH_TAIL}
C {lab_pin.sym} 960 1630 0 1 {name=l160 lab=VSS}
T {wire load estimate} 900 1650 0 0 0.2 0.2 {}
C {capa.sym} 1280 1600 0 0 {name=CW8 value=2f}
C {lab_pin.sym} 1280 1570 0 1 {name=l161 lab=SIDE_A}
C {lab_pin.sym} 1280 1630 0 1 {name=l162 lab=VSS}
T {wire load estimate} 1220 1650 0 0 0.2 0.2 {}
C {capa.sym} 1600 1600 0 0 {name=CW9 value=2f}
C {lab_pin.sym} 1600 1570 0 1 {name=l163 lab=SIDE_T}
C {lab_pin.sym} 1600 1630 0 1 {name=l164 lab=VSS}
T {wire load estimate} 1540 1650 0 0 0.2 0.2 {}
C {capa.sym} 1920 1600 0 0 {name=CW10 value=2f}
C {lab_pin.sym} 1920 1570 0 1 {name=l165 lab=OUT_A}
C {lab_pin.sym} 1920 1630 0 1 {name=l166 lab=VSS}
T {wire load estimate} 1860 1650 0 0 0.2 0.2 {}
C {capa.sym} 2240 1600 0 0 {name=CW11 value=2f}
C {lab_pin.sym} 2240 1570 0 1 {name=l167 lab=OUT_T}
C {lab_pin.sym} 2240 1630 0 1 {name=l168 lab=VSS}
T {wire load estimate} 2180 1650 0 0 0.2 0.2 {}
C {capa.sym} 0 1920 0 0 {name=CW12 value=2f}
C {lab_pin.sym} 0 1890 0 1 {name=l169 lab=COMP_B}
C {lab_pin.sym} 0 1950 0 1 {name=l170 lab=VSS}
T {wire load estimate} -60 1970 0 0 0.2 0.2 {}
T {The latch clock lags the preamplifier enable by about 0.3 ns, so AMP_OUT recovers from the preamplifier turn-on charge before the decision.} -600 -480 0 0 0.25 0.25 {}
T {MK1 and MK2 return the charge that the preamplifier pair draws at turn-on. Their width was tuned with the kickback bench at all four corners.} -600 -450 0 0 0.25 0.25 {}
