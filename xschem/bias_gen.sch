v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias generator} -600 -520 0 0 0.5 0.5 {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=PD}
C {opin.sym} -600 -240 0 0 {name=p2 lab=VB_LNA}
C {opin.sym} -600 -280 0 0 {name=p3 lab=IB_CORR}
C {opin.sym} -600 -320 0 0 {name=p4 lab=IB_AMP}
C {opin.sym} -600 -360 0 0 {name=p5 lab=VCM}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -440 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=NGATE}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=NGATE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {core diode, unit} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MN2 W=8 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=PGATE}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=NGATE}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=DEGEN}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {core, 4 units for the gm ratio} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MP1 W=2.0 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 30 0 1 {name=l9 lab=NGATE}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=PGATE}
C {lab_pin.sym} 660 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VDD}
T {core mirror, unit} 580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MP2 W=2.0 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 30 0 1 {name=l13 lab=PGATE}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=PGATE}
C {lab_pin.sym} 980 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
T {core mirror, unit} 900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 0 0 0 {name=R1 W=0.35 L=22.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 -30 0 1 {name=l17 lab=DEGEN}
C {lab_pin.sym} 1280 30 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1260 0 0 0 {name=l19 lab=VSS}
T {sets the core current} 1220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 0 0 0 {name=MS1 W=0.55 L=8.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 30 0 1 {name=l20 lab=START_STACK}
C {lab_pin.sym} 1580 0 0 0 {name=l21 lab=PD}
C {lab_pin.sym} 1620 -30 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l23 lab=VDD}
T {weak pull-up, high Vt and long} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1920 0 0 0 {name=MS5 W=0.55 L=8.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 30 0 1 {name=l24 lab=START}
C {lab_pin.sym} 1900 0 0 0 {name=l25 lab=PD}
C {lab_pin.sym} 1940 -30 0 1 {name=l26 lab=START_STACK}
C {lab_pin.sym} 1940 0 0 1 {name=l27 lab=VDD}
T {weak pull-up, high Vt and long} 1860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 0 0 0 {name=MS2 W=1 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2260 -30 0 1 {name=l28 lab=START}
C {lab_pin.sym} 2220 0 0 0 {name=l29 lab=NGATE}
C {lab_pin.sym} 2260 30 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 2260 0 0 1 {name=l31 lab=VSS}
T {senses a running core, low Vt for the cold corner} 2180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MS3 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 0 1 {name=l32 lab=PGATE}
C {lab_pin.sym} -20 320 0 0 {name=l33 lab=START}
C {lab_pin.sym} 20 350 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 20 320 0 1 {name=l35 lab=VSS}
T {pulls the mirror gates down to start} -60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 320 0 0 {name=MS4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 290 0 1 {name=l36 lab=START}
C {lab_pin.sym} 300 320 0 0 {name=l37 lab=PD}
C {lab_pin.sym} 340 350 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 340 320 0 1 {name=l39 lab=VSS}
T {holds start-up off in power-down} 260 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 320 0 0 {name=MD1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 290 0 1 {name=l40 lab=PD_B}
C {lab_pin.sym} 620 320 0 0 {name=l41 lab=PD}
C {lab_pin.sym} 660 350 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 660 320 0 1 {name=l43 lab=VSS}
T {PD inverter} 580 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 320 0 0 {name=MD2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 350 0 1 {name=l44 lab=PD_B}
C {lab_pin.sym} 940 320 0 0 {name=l45 lab=PD}
C {lab_pin.sym} 980 290 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 980 320 0 1 {name=l47 lab=VDD}
T {PD inverter} 900 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 320 0 0 {name=MD3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 350 0 1 {name=l48 lab=PGATE}
C {lab_pin.sym} 1260 320 0 0 {name=l49 lab=PD_B}
C {lab_pin.sym} 1300 290 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1300 320 0 1 {name=l51 lab=VDD}
T {mirror gates off} 1220 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 320 0 0 {name=MD4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 290 0 1 {name=l52 lab=NGATE}
C {lab_pin.sym} 1580 320 0 0 {name=l53 lab=PD}
C {lab_pin.sym} 1620 350 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1620 320 0 1 {name=l55 lab=VSS}
T {core diode off} 1540 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 320 0 0 {name=MD5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 290 0 1 {name=l56 lab=VB_LNA}
C {lab_pin.sym} 1900 320 0 0 {name=l57 lab=PD}
C {lab_pin.sym} 1940 350 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1940 320 0 1 {name=l59 lab=VSS}
T {LNA gate to VSS} 1860 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 320 0 0 {name=MO1 W=8.0 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2260 350 0 1 {name=l60 lab=IB_CORR}
C {lab_pin.sym} 2220 320 0 0 {name=l61 lab=PGATE}
C {lab_pin.sym} 2260 290 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 2260 320 0 1 {name=l63 lab=VDD}
T {IB_CORR, 4 units} 2180 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MO2 W=2.0 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 670 0 1 {name=l64 lab=IB_AMP}
C {lab_pin.sym} -20 640 0 0 {name=l65 lab=PGATE}
C {lab_pin.sym} 20 610 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 20 640 0 1 {name=l67 lab=VDD}
T {IB_AMP, 1 unit} -60 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 640 0 0 {name=MO3 W=2.0 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 670 0 1 {name=l68 lab=VB_LNA}
C {lab_pin.sym} 300 640 0 0 {name=l69 lab=PGATE}
C {lab_pin.sym} 340 610 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 340 640 0 1 {name=l71 lab=VDD}
T {LNA reference, 1 unit} 260 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 640 0 0 {name=MO4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 610 0 1 {name=l72 lab=VB_LNA}
C {lab_pin.sym} 620 640 0 0 {name=l73 lab=VB_LNA}
C {lab_pin.sym} 660 670 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 660 640 0 1 {name=l75 lab=VSS}
T {LNA reference diode, 6 uA/um} 580 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 640 0 0 {name=MV1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 670 0 1 {name=l76 lab=DIVIDER_TOP}
C {lab_pin.sym} 940 640 0 0 {name=l77 lab=PD}
C {lab_pin.sym} 980 610 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 980 640 0 1 {name=l79 lab=VDD}
T {divider switch} 900 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 640 0 0 {name=R2 W=0.35 L=640.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 610 0 1 {name=l80 lab=DIVIDER_TOP}
C {lab_pin.sym} 1280 670 0 1 {name=l81 lab=VREF}
C {lab_pin.sym} 1260 640 0 0 {name=l82 lab=VSS}
T {reference divider, 1.4 uA} 1220 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 640 0 0 {name=R3 W=0.35 L=640.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 610 0 1 {name=l83 lab=VREF}
C {lab_pin.sym} 1600 670 0 1 {name=l84 lab=DIVIDER_BOTTOM}
C {lab_pin.sym} 1580 640 0 0 {name=l85 lab=VSS}
T {reference divider, 1.4 uA} 1540 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 640 0 0 {name=MV2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 610 0 1 {name=l86 lab=DIVIDER_BOTTOM}
C {lab_pin.sym} 1900 640 0 0 {name=l87 lab=PD_B}
C {lab_pin.sym} 1940 670 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 1940 640 0 1 {name=l89 lab=VSS}
T {divider switch} 1860 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 640 0 0 {name=MV3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2260 610 0 1 {name=l90 lab=VCM}
C {lab_pin.sym} 2220 640 0 0 {name=l91 lab=PD}
C {lab_pin.sym} 2260 670 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 2260 640 0 1 {name=l93 lab=VSS}
T {VCM to VSS in power-down} 2180 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 960 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 1 {name=l94 lab=VCM}
C {lab_pin.sym} 0 990 0 1 {name=l95 lab=VSS}
T {VCM reservoir, 1 pF} -60 1010 0 0 0.2 0.2 {}
C {capa.sym} 320 960 0 0 {name=CW1 value=2f}
C {lab_pin.sym} 320 930 0 1 {name=l96 lab=NGATE}
C {lab_pin.sym} 320 990 0 1 {name=l97 lab=VSS}
T {wire load estimate} 260 1010 0 0 0.2 0.2 {}
C {capa.sym} 640 960 0 0 {name=CW2 value=2f}
C {lab_pin.sym} 640 930 0 1 {name=l98 lab=PGATE}
C {lab_pin.sym} 640 990 0 1 {name=l99 lab=VSS}
T {wire load estimate} 580 1010 0 0 0.2 0.2 {}
C {capa.sym} 960 960 0 0 {name=CW3 value=2f}
C {lab_pin.sym} 960 930 0 1 {name=l100 lab=DEGEN}
C {lab_pin.sym} 960 990 0 1 {name=l101 lab=VSS}
T {wire load estimate} 900 1010 0 0 0.2 0.2 {}
C {capa.sym} 1280 960 0 0 {name=CW4 value=2f}
C {lab_pin.sym} 1280 930 0 1 {name=l102 lab=START}
C {lab_pin.sym} 1280 990 0 1 {name=l103 lab=VSS}
T {wire load estimate} 1220 1010 0 0 0.2 0.2 {}
C {capa.sym} 1600 960 0 0 {name=CW5 value=2f}
C {lab_pin.sym} 1600 930 0 1 {name=l104 lab=PD_B}
C {lab_pin.sym} 1600 990 0 1 {name=l105 lab=VSS}
T {wire load estimate} 1540 1010 0 0 0.2 0.2 {}
C {capa.sym} 1920 960 0 0 {name=CW6 value=2f}
C {lab_pin.sym} 1920 930 0 1 {name=l106 lab=VB_LNA}
C {lab_pin.sym} 1920 990 0 1 {name=l107 lab=VSS}
T {wire load estimate} 1860 1010 0 0 0.2 0.2 {}
C {capa.sym} 2240 960 0 0 {name=CW7 value=2f}
C {lab_pin.sym} 2240 930 0 1 {name=l108 lab=IB_CORR}
C {lab_pin.sym} 2240 990 0 1 {name=l109 lab=VSS}
T {wire load estimate} 2180 1010 0 0 0.2 0.2 {}
C {capa.sym} 0 1280 0 0 {name=CW8 value=2f}
C {lab_pin.sym} 0 1250 0 1 {name=l110 lab=IB_AMP}
C {lab_pin.sym} 0 1310 0 1 {name=l111 lab=VSS}
T {wire load estimate} -60 1330 0 0 0.2 0.2 {}
C {capa.sym} 320 1280 0 0 {name=CW9 value=2f}
C {lab_pin.sym} 320 1250 0 1 {name=l112 lab=VCM}
C {lab_pin.sym} 320 1310 0 1 {name=l113 lab=VSS}
T {wire load estimate} 260 1330 0 0 0.2 0.2 {}
T {MS1 and MS5 are 0.55 um wide because the 0.42 um high-Vt bin fails the model parameter check at the slow corner.} -600 -480 0 0 0.25 0.25 {}
T {MS2 is low-Vt so that it still shuts the start-up off at the slow cold corner.} -600 -450 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=MB1 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1570 0 1 {name=l114 lab=BUF_MIRROR}
C {lab_pin.sym} -20 1600 0 0 {name=l115 lab=VCM}
C {lab_pin.sym} 20 1630 0 1 {name=l116 lab=BUF_TAIL}
C {lab_pin.sym} 20 1600 0 1 {name=l117 lab=VSS}
T {buffer pair, feedback side} -60 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 1600 0 0 {name=MB2 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 1570 0 1 {name=l118 lab=BUF_OUT}
C {lab_pin.sym} 300 1600 0 0 {name=l119 lab=VREF}
C {lab_pin.sym} 340 1630 0 1 {name=l120 lab=BUF_TAIL}
C {lab_pin.sym} 340 1600 0 1 {name=l121 lab=VSS}
T {buffer pair, reference side} 260 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1600 0 0 {name=MB3 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 1630 0 1 {name=l122 lab=BUF_MIRROR}
C {lab_pin.sym} 620 1600 0 0 {name=l123 lab=BUF_MIRROR}
C {lab_pin.sym} 660 1570 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 660 1600 0 1 {name=l125 lab=VDD}
T {buffer mirror, 0.5 uA} 580 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1600 0 0 {name=MB4 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 1630 0 1 {name=l126 lab=BUF_OUT}
C {lab_pin.sym} 940 1600 0 0 {name=l127 lab=BUF_MIRROR}
C {lab_pin.sym} 980 1570 0 1 {name=l128 lab=VDD}
C {lab_pin.sym} 980 1600 0 1 {name=l129 lab=VDD}
T {buffer mirror, 0.5 uA} 900 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1600 0 0 {name=MB5 W=0.8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 1570 0 1 {name=l130 lab=BUF_TAIL}
C {lab_pin.sym} 1260 1600 0 0 {name=l131 lab=NGATE}
C {lab_pin.sym} 1300 1630 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 1300 1600 0 1 {name=l133 lab=VSS}
T {buffer tail, 0.4 core unit} 1220 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1600 0 0 {name=MB6 W=10 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1630 0 1 {name=l134 lab=VCM}
C {lab_pin.sym} 1580 1600 0 0 {name=l135 lab=BUF_OUT}
C {lab_pin.sym} 1620 1570 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 1620 1600 0 1 {name=l137 lab=VDD}
T {output source, 5 x mirror} 1540 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1600 0 0 {name=MB7 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 1570 0 1 {name=l138 lab=VCM}
C {lab_pin.sym} 1900 1600 0 0 {name=l139 lab=NGATE}
C {lab_pin.sym} 1940 1630 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 1940 1600 0 1 {name=l141 lab=VSS}
T {output sink, 1 core unit} 1860 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1600 0 0 {name=MB8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2260 1630 0 1 {name=l142 lab=BUF_OUT}
C {lab_pin.sym} 2220 1600 0 0 {name=l143 lab=PD_B}
C {lab_pin.sym} 2260 1570 0 1 {name=l144 lab=VDD}
C {lab_pin.sym} 2260 1600 0 1 {name=l145 lab=VDD}
T {buffer off in power-down} 2180 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1920 0 0 {name=RZ W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1890 0 1 {name=l146 lab=VCM}
C {lab_pin.sym} 0 1950 0 1 {name=l147 lab=MILLER}
C {lab_pin.sym} -20 1920 0 0 {name=l148 lab=VSS}
T {Miller zero, about 1/gm of MB6} -60 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1920 0 0 {name=CC model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 1890 0 1 {name=l149 lab=MILLER}
C {lab_pin.sym} 320 1950 0 1 {name=l150 lab=BUF_OUT}
T {Miller, 0.3 pF} 260 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1920 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 1890 0 1 {name=l151 lab=VREF}
C {lab_pin.sym} 640 1950 0 1 {name=l152 lab=VSS}
T {reference filter} 580 1970 0 0 0.2 0.2 {}
C {capa.sym} 960 1920 0 0 {name=CW10 value=2f}
C {lab_pin.sym} 960 1890 0 1 {name=l153 lab=VREF}
C {lab_pin.sym} 960 1950 0 1 {name=l154 lab=VSS}
T {wire load estimate} 900 1970 0 0 0.2 0.2 {}
C {capa.sym} 1280 1920 0 0 {name=CW11 value=2f}
C {lab_pin.sym} 1280 1890 0 1 {name=l155 lab=BUF_OUT}
C {lab_pin.sym} 1280 1950 0 1 {name=l156 lab=VSS}
T {wire load estimate} 1220 1970 0 0 0.2 0.2 {}
C {capa.sym} 1600 1920 0 0 {name=CW12 value=2f}
C {lab_pin.sym} 1600 1890 0 1 {name=l157 lab=BUF_MIRROR}
C {lab_pin.sym} 1600 1950 0 1 {name=l158 lab=VSS}
T {wire load estimate} 1540 1970 0 0 0.2 0.2 {}
C {capa.sym} 1920 1920 0 0 {name=CW13 value=2f}
C {lab_pin.sym} 1920 1890 0 1 {name=l159 lab=BUF_TAIL}
C {lab_pin.sym} 1920 1950 0 1 {name=l160 lab=VSS}
T {wire load estimate} 1860 1970 0 0 0.2 0.2 {}
