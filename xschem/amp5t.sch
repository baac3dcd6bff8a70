v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Duty-cycled five-transistor amplifier} -500 -560 0 0 0.5 0.5 {}
T {The enable switch M6 sits on the drain side of the tail M5, so switching EN_RX reaches the tail gate IB_AMP only through the gate-drain overlap of M5.} -500 -520 0 0 0.25 0.25 {}
T {M8 copies the drop of M6 into the reference branch.} -500 -495 0 0 0.25 0.25 {}
N 20 -340 20 -370 {lab=VDD}
N 440 -340 440 -370 {lab=VDD}
N 230 320 230 350 {lab=VSS}
N -420 320 -420 350 {lab=VSS}
N -160 -230 70 -230 {lab=MIRROR}
N 20 -310 70 -310 {lab=MIRROR}
N 20 -130 70 -130 {lab=MIRROR}
N 60 -340 70 -340 {lab=MIRROR}
N 400 -340 70 -340 {lab=MIRROR}
N 70 -340 70 -130 {lab=MIRROR}
N -700 40 -370 40 {lab=IB_AMP}
N -560 210 -370 210 {lab=IB_AMP}
N -420 90 -370 90 {lab=IB_AMP}
N -380 320 -370 320 {lab=IB_AMP}
N 190 320 -370 320 {lab=IB_AMP}
N -370 40 -370 320 {lab=IB_AMP}
N 20 -70 300 -70 {lab=TAIL}
N 230 90 300 90 {lab=TAIL}
N 440 -70 300 -70 {lab=TAIL}
N 520 70 300 70 {lab=TAIL}
N 300 -70 300 90 {lab=TAIL}
N 440 -310 640 -310 {lab=AMP_OUT}
N 440 -130 640 -130 {lab=AMP_OUT}
N 760 -70 640 -70 {lab=AMP_OUT}
N 900 -200 640 -200 {lab=AMP_OUT}
N 640 -310 640 -70 {lab=AMP_OUT}
N -200 -100 -20 -100 {lab=CORR_P}
N 480 -100 660 -100 {lab=CORR_N}
N 230 150 230 290 {lab=SWITCHED}
N 20 120 190 120 {lab=EN_RX}
N -420 150 -420 290 {lab=REFERENCE}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=M1 W=6.0 L=0.16 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input pair, gm for the bandwidth} -70 -58 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -100 0 1 {name=M2 W=6.0 L=0.16 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input pair, gm for the bandwidth} 390 -58 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 -340 0 1 {name=M3 W=8.0 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {mirror load, low Vt for output level} -30 -298 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -340 0 0 {name=M4 W=8.0 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {mirror load, low Vt for output level} 350 -298 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 210 320 0 0 {name=M5 W=160.0 L=0.5 nf=40 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail, 160 x reference} 140 362 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 210 120 0 0 {name=M6 W=160.0 L=0.15 nf=40 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {enable switch on the drain side, small drop} 140 162 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 320 0 1 {name=M7 W=1.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {IB_AMP reference, 1/160 of the tail} -470 362 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 120 0 1 {name=M8 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {copies the enable switch drop} -470 162 0 0 0.2 0.2 {}
C {capa.sym} 760 -40 0 0 {name=CW1 value=2f}
T {wire load estimate} 790 -30 0 0 0.2 0.2 {}
C {capa.sym} -160 -200 0 0 {name=CW2 value=2f}
T {wire load estimate} -130 -190 0 0 0.2 0.2 {}
C {capa.sym} 520 100 0 0 {name=CW3 value=2f}
T {wire load estimate} 550 110 0 0 0.2 0.2 {}
C {capa.sym} -560 240 0 0 {name=CW4 value=2f}
T {wire load estimate} -530 250 0 0 0.2 0.2 {}
C {ipin.sym} -200 -100 0 0 {name=p_corr_p lab=CORR_P}
C {ipin.sym} 660 -100 0 0 {name=p_corr_n lab=CORR_N}
C {opin.sym} 900 -200 0 0 {name=p_amp_out lab=AMP_OUT}
C {ipin.sym} 20 120 0 0 {name=p_en_rx lab=EN_RX}
C {ipin.sym} -700 40 0 0 {name=p_ib_amp lab=IB_AMP}
C {iopin.sym} -500 -460 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -500 -420 0 0 {name=p_vss lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 440 -100 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 440 -370 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 230 350 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 230 120 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -420 350 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -380 120 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} -420 120 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 760 -10 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} -160 -170 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 520 130 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} -560 270 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 20 -130 0 1 {name=l14 lab=MIRROR}
C {lab_pin.sym} 20 -70 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 230 290 0 1 {name=l16 lab=SWITCHED}
C {lab_pin.sym} -420 290 0 1 {name=l17 lab=REFERENCE}
