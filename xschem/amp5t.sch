v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Duty-cycled five-transistor amplifier} -600 -520 0 0 0.5 0.5 {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=CORR_P}
C {ipin.sym} -600 -240 0 0 {name=p2 lab=CORR_N}
C {opin.sym} -600 -280 0 0 {name=p3 lab=AMP_OUT}
C {ipin.sym} -600 -320 0 0 {name=p4 lab=EN_RX}
C {ipin.sym} -600 -360 0 0 {name=p5 lab=IB_AMP}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -440 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=6.0 L=0.16 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=MIRROR}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CORR_P}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input pair, gm for the bandwidth} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 0 0 0 {name=M2 W=6.0 L=0.16 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=AMP_OUT}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=CORR_N}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {input pair, gm for the bandwidth} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=M3 W=8.0 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 30 0 1 {name=l9 lab=MIRROR}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=MIRROR}
C {lab_pin.sym} 660 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VDD}
T {mirror load, low Vt for output level} 580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=M4 W=8.0 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 30 0 1 {name=l13 lab=AMP_OUT}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=MIRROR}
C {lab_pin.sym} 980 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
T {mirror load, low Vt for output level} 900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=M5 W=160.0 L=0.5 nf=40 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=SWITCHED}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=IB_AMP}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VSS}
T {tail, 160 x reference} 1220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M6 W=160.0 L=0.15 nf=40 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=TAIL}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=EN_RX}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=SWITCHED}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=VSS}
T {enable switch on the drain side, small drop} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=M7 W=1.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 -30 0 1 {name=l25 lab=REFERENCE}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=IB_AMP}
C {lab_pin.sym} 1940 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1940 0 0 1 {name=l28 lab=VSS}
T {IB_AMP reference, 1/160 of the tail} 1860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=M8 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2260 -30 0 1 {name=l29 lab=IB_AMP}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 2260 30 0 1 {name=l31 lab=REFERENCE}
C {lab_pin.sym} 2260 0 0 1 {name=l32 lab=VSS}
T {copies the enable switch drop} 2180 50 0 0 0.2 0.2 {}
C {capa.sym} 0 320 0 0 {name=CW1 value=2f}
C {lab_pin.sym} 0 290 0 1 {name=l33 lab=AMP_OUT}
C {lab_pin.sym} 0 350 0 1 {name=l34 lab=VSS}
T {wire load estimate} -60 370 0 0 0.2 0.2 {}
C {capa.sym} 320 320 0 0 {name=CW2 value=2f}
C {lab_pin.sym} 320 290 0 1 {name=l35 lab=MIRROR}
C {lab_pin.sym} 320 350 0 1 {name=l36 lab=VSS}
T {wire load estimate} 260 370 0 0 0.2 0.2 {}
C {capa.sym} 640 320 0 0 {name=CW3 value=2f}
C {lab_pin.sym} 640 290 0 1 {name=l37 lab=TAIL}
C {lab_pin.sym} 640 350 0 1 {name=l38 lab=VSS}
T {wire load estimate} 580 370 0 0 0.2 0.2 {}
C {capa.sym} 960 320 0 0 {name=CW4 value=2f}
C {lab_pin.sym} 960 290 0 1 {name=l39 lab=IB_AMP}
C {lab_pin.sym} 960 350 0 1 {name=l40 lab=VSS}
T {wire load estimate} 900 370 0 0 0.2 0.2 {}
T {At VCM = VDD/2 the tail node sits near 0.1 V, so M5 runs at the edge of saturation and the current follows the input common mode.} -600 -480 0 0 0.25 0.25 {}
T {M8 copies the drop of the enable switch M6 into the reference branch.} -600 -450 0 0 0.25 0.25 {}
