v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias generator} -1500 -880 0 0 0.5 0.5 {}
T {MS1 and MS5 are 0.55 um wide because the 0.42 um high-Vt bin fails the model parameter check at the slow corner.} -1500 -840 0 0 0.25 0.25 {}
T {MS2 is low-Vt so that it still shuts the start-up off at the slow cold corner.} -1500 -815 0 0 0.25 0.25 {}
T {The buffer MB1 to MB7 holds VCM at the divider voltage VREF, so the charge that the correlator dumps into VCM in each frame does not build up over a frame train.} -1500 -790 0 0 0.25 0.25 {}
N -220 0 -220 30 {lab=VSS}
N -220 -400 -220 -430 {lab=VDD}
N 100 -400 100 -430 {lab=VDD}
N -980 -400 -980 -430 {lab=VDD}
N -980 200 -980 230 {lab=VSS}
N -680 200 -680 230 {lab=VSS}
N -1160 200 -1160 230 {lab=VSS}
N -1280 -100 -1280 -70 {lab=VSS}
N -1280 -400 -1280 -430 {lab=VDD}
N -680 -400 -680 -430 {lab=VDD}
N -400 200 -400 230 {lab=VSS}
N 1020 200 1020 230 {lab=VSS}
N 400 -400 400 -430 {lab=VDD}
N 620 -400 620 -430 {lab=VDD}
N 840 -400 840 -430 {lab=VDD}
N 800 200 800 230 {lab=VSS}
N 1220 -400 1220 -430 {lab=VDD}
N 1220 350 1220 380 {lab=VSS}
N 2640 350 2640 380 {lab=VSS}
N 2080 -400 2080 -430 {lab=VDD}
N 1780 -400 1780 -430 {lab=VDD}
N 1930 350 1930 380 {lab=VSS}
N 2420 -400 2420 -430 {lab=VDD}
N 2420 350 2420 380 {lab=VSS}
N 1580 -400 1580 -430 {lab=VDD}
N -680 -370 -680 -290 {lab=PGATE}
N -680 170 -680 -290 {lab=PGATE}
N -180 -400 -180 -290 {lab=PGATE}
N 60 -400 60 -290 {lab=PGATE}
N 100 -370 100 -290 {lab=PGATE}
N 100 -30 100 -290 {lab=PGATE}
N 360 -400 360 -290 {lab=PGATE}
N 580 -400 580 -290 {lab=PGATE}
N 800 -400 800 -290 {lab=PGATE}
N -680 -290 800 -290 {lab=PGATE}
N -1020 200 -1020 -20 {lab=NGATE}
N -400 170 -400 -20 {lab=NGATE}
N -220 -370 -220 -20 {lab=NGATE}
N -220 -30 -220 -20 {lab=NGATE}
N -180 0 -180 -20 {lab=NGATE}
N 60 0 60 -20 {lab=NGATE}
N 1890 350 1890 -20 {lab=NGATE}
N 2380 350 2380 -20 {lab=NGATE}
N -1020 -20 2380 -20 {lab=NGATE}
N 2120 0 2480 0 {lab=VCM}
N 2300 -150 2480 -150 {lab=VCM}
N 2420 -370 2480 -370 {lab=VCM}
N 2420 320 2480 320 {lab=VCM}
N 2640 -30 2480 -30 {lab=VCM}
N 2640 320 2480 320 {lab=VCM}
N 2800 -60 2480 -60 {lab=VCM}
N 2480 -370 2480 320 {lab=VCM}
N 800 170 920 170 {lab=VB_LNA}
N 840 -370 920 -370 {lab=VB_LNA}
N 840 200 920 200 {lab=VB_LNA}
N 1020 170 920 170 {lab=VB_LNA}
N 1080 20 920 20 {lab=VB_LNA}
N 920 -370 920 200 {lab=VB_LNA}
N -1160 170 -960 170 {lab=START}
N -980 -220 -960 -220 {lab=START}
N -980 170 -960 170 {lab=START}
N -720 200 -960 200 {lab=START}
N -960 -220 -960 200 {lab=START}
N 1220 -190 1390 -190 {lab=VREF}
N 1220 -70 1390 -70 {lab=VREF}
N 1380 -10 1390 -10 {lab=VREF}
N 1740 0 1390 0 {lab=VREF}
N 1390 -190 1390 0 {lab=VREF}
N 1740 -400 1740 -300 {lab=BUF_MIRROR}
N 2080 -370 2080 -300 {lab=BUF_MIRROR}
N 2080 -30 2080 -300 {lab=BUF_MIRROR}
N 2120 -400 2120 -300 {lab=BUF_MIRROR}
N 1740 -300 2120 -300 {lab=BUF_MIRROR}
N 1780 30 1930 30 {lab=BUF_TAIL}
N 2080 30 1930 30 {lab=BUF_TAIL}
N 1930 30 1930 320 {lab=BUF_TAIL}
N 100 30 100 320 {lab=DEGEN}
N -980 -370 -980 -280 {lab=START_STACK}
N 400 -370 440 -370 {lab=IB_CORR}
N 480 0 440 0 {lab=IB_CORR}
N 440 -370 440 0 {lab=IB_CORR}
N 620 -370 660 -370 {lab=IB_AMP}
N 700 40 660 40 {lab=IB_AMP}
N 660 -370 660 40 {lab=IB_AMP}
N 1220 -370 1220 -250 {lab=DIVIDER_TOP}
N 1220 -10 1220 320 {lab=DIVIDER_BOTTOM}
N 2300 -90 2300 10 {lab=MILLER}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 1 {name=MN1 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {core diode, unit} -270 42 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 0 0 0 {name=MN2 W=8 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {core, 4 units for the gm ratio} 10 42 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -400 0 1 {name=MP1 W=2.0 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {core mirror, unit} -270 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 -400 0 0 {name=MP2 W=2.0 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {core mirror, unit} 10 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 350 0 0 {name=R1 W=0.35 L=22.0 model=res_high_po spiceprefix=X mult=1}
T {sets the core current} 145 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -1000 -400 0 0 {name=MS1 W=0.55 L=8.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak pull-up, high Vt and long} -1070 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -1000 -250 0 0 {name=MS5 W=0.55 L=8.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak pull-up, high Vt and long} -1070 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 200 0 0 {name=MS2 W=1 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {senses a running core, low Vt for the cold corner} -1070 242 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 200 0 0 {name=MS3 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pulls the mirror gates down to start} -770 242 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1180 200 0 0 {name=MS4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {holds start-up off in power-down} -1250 242 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -100 0 0 {name=MD1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {PD inverter} -1370 -58 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -400 0 0 {name=MD2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {PD inverter} -1370 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 -400 0 0 {name=MD3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {mirror gates off} -770 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -420 200 0 0 {name=MD4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {core diode off} -490 242 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MD5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {LNA gate to VSS} 930 242 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 -400 0 0 {name=MO1 W=8.0 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {IB_CORR, 4 units} 310 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MO2 W=2.0 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {IB_AMP, 1 unit} 530 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -400 0 0 {name=MO3 W=10 L=1 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {LNA reference, 5 units, 13.8 uA} 750 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 200 0 1 {name=MO4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {LNA reference diode, 33 uA/um: the LNA input devices run at this density} 750 242 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MV1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {divider switch} 1130 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 -220 0 0 {name=R2 W=0.35 L=640.0 model=res_high_po spiceprefix=X mult=1}
T {reference divider, 1.4 uA} 1265 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 -40 0 0 {name=R3 W=0.35 L=640.0 model=res_high_po spiceprefix=X mult=1}
T {reference divider, 1.4 uA} 1265 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 350 0 0 {name=MV2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {divider switch} 1130 392 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 350 0 0 {name=MV3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {VCM to VSS in power-down} 2550 392 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 0 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {VCM reservoir, 1 pF} 2685 10 0 0 0.2 0.2 {}
C {capa.sym} -1300 650 0 0 {name=CW1 value=2f}
T {wire load estimate} -1255 660 0 0 0.2 0.2 {}
C {capa.sym} -1100 650 0 0 {name=CW2 value=2f}
T {wire load estimate} -1055 660 0 0 0.2 0.2 {}
C {capa.sym} -900 650 0 0 {name=CW3 value=2f}
T {wire load estimate} -855 660 0 0 0.2 0.2 {}
C {capa.sym} -700 650 0 0 {name=CW4 value=2f}
T {wire load estimate} -655 660 0 0 0.2 0.2 {}
C {capa.sym} -500 650 0 0 {name=CW5 value=2f}
T {wire load estimate} -455 660 0 0 0.2 0.2 {}
C {capa.sym} -300 650 0 0 {name=CW6 value=2f}
T {wire load estimate} -255 660 0 0 0.2 0.2 {}
C {capa.sym} -100 650 0 0 {name=CW7 value=2f}
T {wire load estimate} -55 660 0 0 0.2 0.2 {}
C {capa.sym} 100 650 0 0 {name=CW8 value=2f}
T {wire load estimate} 145 660 0 0 0.2 0.2 {}
C {capa.sym} 300 650 0 0 {name=CW9 value=2f}
T {wire load estimate} 345 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 1 {name=MB1 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {buffer pair, feedback side} 2030 42 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 0 0 0 {name=MB2 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {buffer pair, reference side} 1690 42 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -400 0 1 {name=MB3 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {buffer mirror, 0.5 uA} 2030 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -400 0 0 {name=MB4 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {buffer mirror, 0.5 uA} 1690 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1910 350 0 0 {name=MB5 W=0.8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {buffer tail, 0.4 core unit} 1840 392 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -400 0 0 {name=MB6 W=10 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output source, 5 x mirror} 2330 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 350 0 0 {name=MB7 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output sink, 1 core unit} 2330 392 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -400 0 0 {name=MB8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {buffer off in power-down} 1490 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 -120 0 0 {name=RZ W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
T {Miller zero, about 1/gm of MB6} 2345 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 40 0 0 {name=CC model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {Miller, 0.3 pF} 2345 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 20 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {reference filter} 1425 30 0 0 0.2 0.2 {}
C {capa.sym} 500 650 0 0 {name=CW10 value=2f}
T {wire load estimate} 545 660 0 0 0.2 0.2 {}
C {capa.sym} 700 650 0 0 {name=CW11 value=2f}
T {wire load estimate} 745 660 0 0 0.2 0.2 {}
C {capa.sym} 900 650 0 0 {name=CW12 value=2f}
T {wire load estimate} 945 660 0 0 0.2 0.2 {}
C {capa.sym} 1100 650 0 0 {name=CW13 value=2f}
T {wire load estimate} 1145 660 0 0 0.2 0.2 {}
C {ipin.sym} -1500 -760 0 0 {name=p_pd lab=PD}
C {iopin.sym} -1500 -720 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -1500 -680 0 0 {name=p_vss lab=VSS}
C {opin.sym} 480 0 0 0 {name=p_ib_corr lab=IB_CORR}
C {opin.sym} 700 40 0 0 {name=p_ib_amp lab=IB_AMP}
C {opin.sym} 1080 20 0 0 {name=p_vb_lna lab=VB_LNA}
C {opin.sym} 2800 -60 0 0 {name=p_vcm lab=VCM}
C {lab_pin.sym} -220 30 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 100 0 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -220 -430 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 100 -430 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 100 380 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 80 350 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -980 -430 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -1020 -400 0 0 {name=l8 lab=PD}
C {lab_pin.sym} -1020 -250 0 0 {name=l9 lab=PD}
C {lab_pin.sym} -980 -250 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -980 230 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -680 230 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} -1200 200 0 0 {name=l13 lab=PD}
C {lab_pin.sym} -1160 230 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} -1280 -130 0 1 {name=l15 lab=PD_B}
C {lab_pin.sym} -1320 -100 0 0 {name=l16 lab=PD}
C {lab_pin.sym} -1280 -70 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} -1280 -430 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} -1320 -400 0 0 {name=l19 lab=PD}
C {lab_pin.sym} -1280 -370 0 1 {name=l20 lab=PD_B}
C {lab_pin.sym} -680 -430 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -720 -400 0 0 {name=l22 lab=PD_B}
C {lab_pin.sym} -440 200 0 0 {name=l23 lab=PD}
C {lab_pin.sym} -400 230 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 980 200 0 0 {name=l25 lab=PD}
C {lab_pin.sym} 1020 230 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 400 -430 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 620 -430 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 840 -430 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 800 230 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1220 -430 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1180 -400 0 0 {name=l32 lab=PD}
C {lab_pin.sym} 1200 -220 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 1200 -40 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 1180 350 0 0 {name=l35 lab=PD_B}
C {lab_pin.sym} 1220 380 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 2600 350 0 0 {name=l37 lab=PD}
C {lab_pin.sym} 2640 380 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 2640 30 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} -1300 620 0 1 {name=l40 lab=NGATE}
C {lab_pin.sym} -1300 680 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} -1100 620 0 1 {name=l42 lab=PGATE}
C {lab_pin.sym} -1100 680 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} -900 620 0 1 {name=l44 lab=DEGEN}
C {lab_pin.sym} -900 680 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} -700 620 0 1 {name=l46 lab=START}
C {lab_pin.sym} -700 680 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} -500 620 0 1 {name=l48 lab=PD_B}
C {lab_pin.sym} -500 680 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} -300 620 0 1 {name=l50 lab=VB_LNA}
C {lab_pin.sym} -300 680 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} -100 620 0 1 {name=l52 lab=IB_CORR}
C {lab_pin.sym} -100 680 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 100 620 0 1 {name=l54 lab=IB_AMP}
C {lab_pin.sym} 100 680 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 300 620 0 1 {name=l56 lab=VCM}
C {lab_pin.sym} 300 680 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 2080 0 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1780 0 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 2080 -430 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 1780 -430 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1930 380 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 2420 -430 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 2420 380 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 1580 -430 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1540 -400 0 0 {name=l66 lab=PD_B}
C {lab_pin.sym} 2280 -120 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1380 50 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 500 620 0 1 {name=l69 lab=VREF}
C {lab_pin.sym} 500 680 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 700 620 0 1 {name=l71 lab=BUF_OUT}
C {lab_pin.sym} 700 680 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 900 620 0 1 {name=l73 lab=BUF_MIRROR}
C {lab_pin.sym} 900 680 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1100 620 0 1 {name=l75 lab=BUF_TAIL}
C {lab_pin.sym} 1100 680 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 100 -30 0 1 {name=l77 lab=PGATE}
C {lab_pin.sym} -220 -30 0 1 {name=l78 lab=NGATE}
C {lab_pin.sym} 1780 -30 0 1 {name=l79 lab=BUF_OUT}
C {lab_pin.sym} 1780 -370 0 1 {name=l80 lab=BUF_OUT}
C {lab_pin.sym} 2380 -400 0 1 {name=l81 lab=BUF_OUT}
C {lab_pin.sym} 1580 -370 0 1 {name=l82 lab=BUF_OUT}
C {lab_pin.sym} 2300 70 0 1 {name=l83 lab=BUF_OUT}
C {lab_pin.sym} -980 -220 0 1 {name=l84 lab=START}
C {lab_pin.sym} 1220 -190 0 1 {name=l85 lab=VREF}
C {lab_pin.sym} 2080 -30 0 1 {name=l86 lab=BUF_MIRROR}
C {lab_pin.sym} 2080 30 0 1 {name=l87 lab=BUF_TAIL}
C {lab_pin.sym} 100 30 0 1 {name=l88 lab=DEGEN}
C {lab_pin.sym} -980 -370 0 1 {name=l89 lab=START_STACK}
C {lab_pin.sym} 1220 -370 0 1 {name=l90 lab=DIVIDER_TOP}
C {lab_pin.sym} 1220 -10 0 1 {name=l91 lab=DIVIDER_BOTTOM}
C {lab_pin.sym} 2300 -90 0 1 {name=l92 lab=MILLER}
