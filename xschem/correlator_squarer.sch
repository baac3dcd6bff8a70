v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Correlator squarer: stacked current-reuse Gilbert cells} 0 -260 0 0 0.6 0.6 {}
T {The pmos and nmos Gilbert cells share one bias current. Each gate has its own coupling capacitor from the tank and its own bias feed, so the pairs and quads square the tank voltage.} 0 -210 0 0 0.25 0.25 {}
T {LINK steers both cells into the outputs while INT is high; LINK_B parks the same current in VCM otherwise. The nmos pair and quad are drawn as two interleaved halves, A and B.} 0 -185 0 0 0.25 0.25 {}
N 0 0 5600 0 {}
N 0 2080 5600 2080 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 2080 0 1 {name=p2 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3880 100 0 0 {name=M62 W=212 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pmos tail, 8.2 times the} 3855 114 0 1 0.2 0.2 {}
T {common-mode diode} 3855 127 0 1 0.2 0.2 {}
N 3900 70 3900 0 {}
C {ipin.sym} 3860 100 0 0 {name=p3 lab=VBP_T}
C {sky130_fd_pr/pfet_01v8.sym} 3880 220 0 0 {name=M63 W=20 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail switch on the drain side:} 3855 234 0 1 0.2 0.2 {}
T {no kick on VBP} 3855 247 0 1 0.2 0.2 {}
N 3900 130 3900 190 {}
C {lab_wire.sym} 3900 160 0 0 {name=l1 lab=PT}
C {ipin.sym} 3860 220 0 0 {name=p4 lab=EN_RX_B}
C {sky130_fd_pr/pfet_01v8.sym} 3530 360 0 0 {name=M64 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pmos pair} 3505 374 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4270 360 0 1 {name=M65 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pmos pair} 4295 374 0 0 0.2 0.2 {}
N 3900 250 3900 290 {}
N 3550 330 3550 290 {}
N 3550 290 4250 290 {}
N 4250 290 4250 330 {}
C {lab_pin.sym} 3510 360 0 0 {name=l2 lab=GPP_P}
C {lab_pin.sym} 4290 360 0 1 {name=l3 lab=GPP_N}
C {sky130_fd_pr/pfet_01v8.sym} 3380 500 0 0 {name=M66 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pmos quad} 3355 514 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3680 500 0 1 {name=M67 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pmos quad} 3705 514 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4120 500 0 0 {name=M69 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pmos quad} 4095 514 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4420 500 0 1 {name=M68 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pmos quad} 4445 514 0 0 0.2 0.2 {}
N 3400 470 3400 440 {}
N 3400 440 3660 440 {}
N 3660 440 3660 470 {}
N 3550 390 3550 440 {}
N 4140 470 4140 440 {}
N 4140 440 4400 440 {}
N 4400 440 4400 470 {}
N 4250 390 4250 440 {}
N 3700 500 3900 500 {}
N 3900 500 4100 500 {}
C {lab_pin.sym} 3900 500 3 0 {name=l4 lab=GPQ_N}
C {lab_pin.sym} 3360 500 0 0 {name=l5 lab=GPQ_P}
C {lab_pin.sym} 4440 500 0 1 {name=l6 lab=GPQ_P}
N 3400 530 3400 620 {}
N 3400 620 4140 620 {}
N 4140 620 4140 530 {}
N 3660 530 3660 660 {}
N 3660 660 4400 660 {}
N 4400 660 4400 530 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3530 760 0 0 {name=M70 W=20 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pmos cascode} 3505 774 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4270 760 0 1 {name=M71 W=20 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pmos cascode} 4295 774 0 0 0.2 0.2 {}
N 3550 730 3550 620 {}
N 4250 730 4250 660 {}
C {ipin.sym} 3510 760 0 0 {name=p5 lab=VCP}
C {lab_pin.sym} 4290 760 0 1 {name=l7 lab=VCP}
C {sky130_fd_pr/pfet_01v8.sym} 3380 920 0 0 {name=M72 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output switch} 3355 934 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3680 920 0 1 {name=M74 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {hold: current into VCM, still} 3705 934 0 0 0.2 0.2 {}
T {reused} 3705 947 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4120 920 0 0 {name=M75 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {hold: current into VCM, still} 4095 934 0 1 0.2 0.2 {}
T {reused} 4095 947 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4420 920 0 1 {name=M73 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output switch} 4445 934 0 0 0.2 0.2 {}
N 3400 890 3400 840 {}
N 3400 840 3660 840 {}
N 3660 840 3660 890 {}
N 3550 790 3550 840 {}
N 4140 890 4140 840 {}
N 4140 840 4400 840 {}
N 4400 840 4400 890 {}
N 4250 790 4250 840 {}
N 3700 920 3900 920 {}
N 3900 920 4100 920 {}
C {ipin.sym} 3900 920 0 0 {name=p6 lab=LINK}
C {lab_pin.sym} 3360 920 0 0 {name=l8 lab=LINK_B}
C {lab_pin.sym} 4440 920 0 1 {name=l9 lab=LINK_B}
N 3660 950 3660 1000 {}
N 3660 1000 4140 1000 {}
N 4140 1000 4140 950 {}
C {sky130_fd_pr/nfet_01v8.sym} 3380 1180 0 0 {name=M59 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output switch} 3355 1194 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3680 1180 0 1 {name=M61 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {hold: current into VCM, still} 3705 1194 0 0 0.2 0.2 {}
T {reused} 3705 1207 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4120 1180 0 0 {name=M60 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {hold: current into VCM, still} 4095 1194 0 1 0.2 0.2 {}
T {reused} 4095 1207 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4420 1180 0 1 {name=M58 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output switch} 4445 1194 0 0 0.2 0.2 {}
N 3660 1150 3660 1100 {}
N 3660 1100 4140 1100 {}
N 4140 1100 4140 1150 {}
N 3900 1000 3900 1100 {}
N 3400 950 3400 1150 {}
N 4400 950 4400 1150 {}
N 3400 1050 3200 1050 {}
C {opin.sym} 3200 1050 0 1 {name=p7 lab=CORR_P}
N 4400 1050 4600 1050 {}
C {opin.sym} 4600 1050 0 0 {name=p8 lab=CORR_N}
N 3900 1050 4100 1050 {}
C {iopin.sym} 4100 1050 0 0 {name=p9 lab=VCM}
N 3700 1180 3900 1180 {}
N 3900 1180 4100 1180 {}
C {ipin.sym} 3900 1180 0 0 {name=p10 lab=LINK_B}
C {lab_pin.sym} 3360 1180 0 0 {name=l10 lab=LINK}
C {lab_pin.sym} 4440 1180 0 1 {name=l11 lab=LINK}
N 3400 1210 3400 1250 {}
N 3400 1250 3660 1250 {}
N 3660 1250 3660 1210 {}
N 4140 1210 4140 1250 {}
N 4140 1250 4400 1250 {}
N 4400 1250 4400 1210 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3510 1330 0 0 {name=M57 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {nmos cascode} 3485 1344 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4290 1330 0 1 {name=M56 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {nmos cascode} 4315 1344 0 0 0.2 0.2 {}
N 3530 1300 3530 1250 {}
N 4270 1300 4270 1250 {}
C {ipin.sym} 3490 1330 0 0 {name=p11 lab=IB_CORR}
C {lab_pin.sym} 4310 1330 0 1 {name=l12 lab=IB_CORR}
N 4270 1360 4270 1410 {}
N 3530 1360 3530 1450 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 1580 0 0 {name=M53a W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {nmos quad} 2975 1594 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3280 1580 0 1 {name=M52a W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {nmos quad} 3305 1594 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3520 1580 0 0 {name=M54a W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {nmos quad} 3495 1594 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 1580 0 1 {name=M55a W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {nmos quad} 3825 1594 0 0 0.2 0.2 {}
N 3020 1550 3020 1450 {}
N 3260 1550 3260 1410 {}
N 3540 1550 3540 1450 {}
N 3780 1550 3780 1410 {}
N 3300 1580 3400 1580 {}
N 3400 1580 3500 1580 {}
C {lab_pin.sym} 3400 1580 3 0 {name=l13 lab=GNQ_P}
N 3020 1610 3020 1650 {}
N 3020 1650 3260 1650 {}
N 3260 1650 3260 1610 {}
N 3540 1610 3540 1650 {}
N 3540 1650 3780 1650 {}
N 3780 1650 3780 1610 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3120 1730 0 0 {name=M50a W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {nmos pair} 3095 1744 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3680 1730 0 1 {name=M51a W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {nmos pair} 3705 1744 0 0 0.2 0.2 {}
N 3140 1700 3140 1650 {}
N 3660 1700 3660 1650 {}
C {lab_wire.sym} 3220 1650 0 0 {name=l14 lab=NS1A}
C {lab_wire.sym} 3740 1650 0 0 {name=l15 lab=NS2A}
C {lab_pin.sym} 3100 1730 0 0 {name=l16 lab=GNP_P}
C {lab_pin.sym} 3700 1730 0 1 {name=l17 lab=GNP_N}
N 3140 1760 3140 1800 {}
N 3660 1760 3660 1800 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 1580 0 0 {name=M53b W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {nmos quad} 3975 1594 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4280 1580 0 1 {name=M52b W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {nmos quad} 4305 1594 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4520 1580 0 0 {name=M54b W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {nmos quad} 4495 1594 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 1580 0 1 {name=M55b W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {nmos quad} 4825 1594 0 0 0.2 0.2 {}
N 4020 1550 4020 1450 {}
N 4260 1550 4260 1410 {}
N 4540 1550 4540 1450 {}
N 4780 1550 4780 1410 {}
N 4300 1580 4400 1580 {}
N 4400 1580 4500 1580 {}
C {lab_pin.sym} 4400 1580 3 0 {name=l18 lab=GNQ_P}
N 4020 1610 4020 1650 {}
N 4020 1650 4260 1650 {}
N 4260 1650 4260 1610 {}
N 4540 1610 4540 1650 {}
N 4540 1650 4780 1650 {}
N 4780 1650 4780 1610 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4120 1730 0 0 {name=M50b W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {nmos pair} 4095 1744 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4680 1730 0 1 {name=M51b W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {nmos pair} 4705 1744 0 0 0.2 0.2 {}
N 4140 1700 4140 1650 {}
N 4660 1700 4660 1650 {}
C {lab_wire.sym} 4220 1650 0 0 {name=l19 lab=NS1B}
C {lab_wire.sym} 4740 1650 0 0 {name=l20 lab=NS2B}
C {lab_pin.sym} 4100 1730 0 0 {name=l21 lab=GNP_P}
C {lab_pin.sym} 4700 1730 0 1 {name=l22 lab=GNP_N}
N 4140 1760 4140 1800 {}
N 4660 1760 4660 1800 {}
C {lab_pin.sym} 2980 1580 0 0 {name=l23 lab=GNQ_N}
N 3820 1580 3900 1580 {}
N 3900 1580 3980 1580 {}
C {lab_pin.sym} 3900 1580 3 0 {name=l24 lab=GNQ_N}
C {lab_pin.sym} 4820 1580 0 1 {name=l25 lab=GNQ_N}
N 3260 1410 4780 1410 {}
N 3020 1450 4540 1450 {}
C {lab_wire.sym} 4760 1410 0 0 {name=l26 lab=NA}
C {lab_wire.sym} 4500 1450 0 0 {name=l27 lab=NB}
N 3140 1800 4660 1800 {}
C {lab_wire.sym} 4600 1800 0 0 {name=l28 lab=NTAIL}
C {sky130_fd_pr/nfet_01v8.sym} 3880 1880 0 0 {name=M49 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail switch on the drain side:} 3855 1894 0 1 0.2 0.2 {}
T {no kick on VBN} 3855 1907 0 1 0.2 0.2 {}
N 3900 1850 3900 1800 {}
C {ipin.sym} 3860 1880 0 0 {name=p12 lab=EN_RX}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3880 2000 0 0 {name=M48 W=36 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {nmos tail, twice the first cut} 3855 2014 0 1 0.2 0.2 {}
T {for quad gm over its wiring} 3855 2027 0 1 0.2 0.2 {}
N 3900 1910 3900 1970 {}
C {lab_wire.sym} 3900 1940 0 0 {name=l29 lab=NT}
N 3900 2030 3900 2080 {}
C {ipin.sym} 3860 2000 0 0 {name=p13 lab=VBN}
C {lab_pin.sym} 3900 100 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 3900 220 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 3550 360 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 4250 360 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 3400 500 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 3660 500 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 4140 500 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 4400 500 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 3550 760 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 4250 760 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 3400 920 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 3660 920 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 4140 920 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 4400 920 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 3400 1180 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 3660 1180 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 4140 1180 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 4400 1180 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 3530 1330 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 4270 1330 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 3020 1580 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 3260 1580 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 3540 1580 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 3780 1580 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 3140 1730 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 3660 1730 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 4020 1580 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 4260 1580 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 4540 1580 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 4780 1580 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 4140 1730 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 4660 1730 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 3900 1880 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 3900 2000 0 1 {name=l63 lab=VSS}
C {lab_wire.sym} 4100 620 0 0 {name=l64 lab=PA}
C {lab_wire.sym} 4360 660 0 0 {name=l65 lab=PB}
C {lab_wire.sym} 3640 440 0 0 {name=l66 lab=PS1}
C {lab_wire.sym} 4360 440 0 0 {name=l67 lab=PS2}
C {lab_wire.sym} 4200 290 0 0 {name=l68 lab=PTAIL}
C {lab_wire.sym} 3640 840 0 0 {name=l69 lab=PCA}
C {lab_wire.sym} 4360 840 0 0 {name=l70 lab=PCB}
C {lab_wire.sym} 3640 1250 0 0 {name=l71 lab=NCB}
C {lab_wire.sym} 4360 1250 0 0 {name=l72 lab=NCA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 2 0 {name=C8 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {coupling, pmos pair gate} 215 440 0 0 0.2 0.2 {}
N 200 370 200 300 {}
C {sky130_fd_pr/res_high_po.sym} 200 620 0 0 {name=R10 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
T {gate bias feed} 215 660 0 0 0.2 0.2 {}
N 200 430 200 590 {}
C {lab_pin.sym} 180 620 0 0 {name=l73 lab=VSS}
N 200 650 200 900 {}
C {capa.sym} 350 560 0 0 {name=CW7 value=32f}
T {wire load estimate} 365 512 0 0 0.2 0.2 {}
N 350 530 350 500 {}
N 350 500 200 500 {}
N 350 590 350 610 {}
C {lab_pin.sym} 350 610 0 0 {name=l74 lab=VSS}
N 200 500 170 500 {}
C {lab_pin.sym} 170 500 3 0 {name=l75 lab=GPP_P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 400 2 0 {name=C9 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {coupling, pmos quad gate} 515 440 0 0 0.2 0.2 {}
N 500 370 500 300 {}
C {sky130_fd_pr/res_high_po.sym} 500 620 0 0 {name=R11 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
T {gate bias feed} 515 660 0 0 0.2 0.2 {}
N 500 430 500 590 {}
C {lab_pin.sym} 480 620 0 0 {name=l76 lab=VSS}
N 500 650 500 940 {}
C {capa.sym} 650 560 0 0 {name=CW9 value=35f}
T {wire load estimate} 665 512 0 0 0.2 0.2 {}
N 650 530 650 500 {}
N 650 500 500 500 {}
N 650 590 650 610 {}
C {lab_pin.sym} 650 610 0 0 {name=l77 lab=VSS}
N 500 500 470 500 {}
C {lab_pin.sym} 470 500 3 0 {name=l78 lab=GPQ_P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 2 0 {name=C6 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
T {coupling, nmos pair gate} 815 440 0 0 0.2 0.2 {}
N 800 370 800 300 {}
C {sky130_fd_pr/res_high_po.sym} 800 620 0 0 {name=R8 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
T {gate bias feed} 815 660 0 0 0.2 0.2 {}
N 800 430 800 590 {}
C {lab_pin.sym} 780 620 0 0 {name=l79 lab=VSS}
N 800 650 800 980 {}
C {capa.sym} 950 560 0 0 {name=CW3 value=31f}
T {wire load estimate} 965 512 0 0 0.2 0.2 {}
N 950 530 950 500 {}
N 950 500 800 500 {}
N 950 590 950 610 {}
C {lab_pin.sym} 950 610 0 0 {name=l80 lab=VSS}
N 800 500 770 500 {}
C {lab_pin.sym} 770 500 3 0 {name=l81 lab=GNP_P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 400 2 0 {name=C7 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
T {coupling, nmos quad gate} 1115 440 0 0 0.2 0.2 {}
N 1100 370 1100 300 {}
C {sky130_fd_pr/res_high_po.sym} 1100 620 0 0 {name=R9 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
T {gate bias feed} 1115 660 0 0 0.2 0.2 {}
N 1100 430 1100 590 {}
C {lab_pin.sym} 1080 620 0 0 {name=l82 lab=VSS}
N 1100 650 1100 1020 {}
C {capa.sym} 1250 560 0 0 {name=CW5 value=42f}
T {wire load estimate} 1265 512 0 0 0.2 0.2 {}
N 1250 530 1250 500 {}
N 1250 500 1100 500 {}
N 1250 590 1250 610 {}
C {lab_pin.sym} 1250 610 0 0 {name=l83 lab=VSS}
N 1100 500 1070 500 {}
C {lab_pin.sym} 1070 500 3 0 {name=l84 lab=GNQ_P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 400 2 0 {name=C12 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {coupling, pmos pair gate} 1575 440 0 0 0.2 0.2 {}
N 1560 370 1560 300 {}
C {sky130_fd_pr/res_high_po.sym} 1560 620 0 0 {name=R14 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
T {gate bias feed} 1575 660 0 0 0.2 0.2 {}
N 1560 430 1560 590 {}
C {lab_pin.sym} 1540 620 0 0 {name=l85 lab=VSS}
N 1560 650 1560 900 {}
C {capa.sym} 1710 560 0 0 {name=CW8 value=27f}
T {wire load estimate} 1725 512 0 0 0.2 0.2 {}
N 1710 530 1710 500 {}
N 1710 500 1560 500 {}
N 1710 590 1710 610 {}
C {lab_pin.sym} 1710 610 0 0 {name=l86 lab=VSS}
N 1560 500 1530 500 {}
C {lab_pin.sym} 1530 500 3 0 {name=l87 lab=GPP_N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 400 2 0 {name=C13 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {coupling, pmos quad gate} 1875 440 0 0 0.2 0.2 {}
N 1860 370 1860 300 {}
C {sky130_fd_pr/res_high_po.sym} 1860 620 0 0 {name=R15 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
T {gate bias feed} 1875 660 0 0 0.2 0.2 {}
N 1860 430 1860 590 {}
C {lab_pin.sym} 1840 620 0 0 {name=l88 lab=VSS}
N 1860 650 1860 940 {}
C {capa.sym} 2010 560 0 0 {name=CW10 value=30f}
T {wire load estimate} 2025 512 0 0 0.2 0.2 {}
N 2010 530 2010 500 {}
N 2010 500 1860 500 {}
N 2010 590 2010 610 {}
C {lab_pin.sym} 2010 610 0 0 {name=l89 lab=VSS}
N 1860 500 1830 500 {}
C {lab_pin.sym} 1830 500 3 0 {name=l90 lab=GPQ_N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 400 2 0 {name=C10 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
T {coupling, nmos pair gate} 2175 440 0 0 0.2 0.2 {}
N 2160 370 2160 300 {}
C {sky130_fd_pr/res_high_po.sym} 2160 620 0 0 {name=R12 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
T {gate bias feed} 2175 660 0 0 0.2 0.2 {}
N 2160 430 2160 590 {}
C {lab_pin.sym} 2140 620 0 0 {name=l91 lab=VSS}
N 2160 650 2160 980 {}
C {capa.sym} 2310 560 0 0 {name=CW4 value=29f}
T {wire load estimate} 2325 512 0 0 0.2 0.2 {}
N 2310 530 2310 500 {}
N 2310 500 2160 500 {}
N 2310 590 2310 610 {}
C {lab_pin.sym} 2310 610 0 0 {name=l92 lab=VSS}
N 2160 500 2130 500 {}
C {lab_pin.sym} 2130 500 3 0 {name=l93 lab=GNP_N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 400 2 0 {name=C11 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
T {coupling, nmos quad gate} 2475 440 0 0 0.2 0.2 {}
N 2460 370 2460 300 {}
C {sky130_fd_pr/res_high_po.sym} 2460 620 0 0 {name=R13 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
T {gate bias feed} 2475 660 0 0 0.2 0.2 {}
N 2460 430 2460 590 {}
C {lab_pin.sym} 2440 620 0 0 {name=l94 lab=VSS}
N 2460 650 2460 1020 {}
C {capa.sym} 2610 560 0 0 {name=CW6 value=37f}
T {wire load estimate} 2625 512 0 0 0.2 0.2 {}
N 2610 530 2610 500 {}
N 2610 500 2460 500 {}
N 2610 590 2610 610 {}
C {lab_pin.sym} 2610 610 0 0 {name=l95 lab=VSS}
N 2460 500 2430 500 {}
C {lab_pin.sym} 2430 500 3 0 {name=l96 lab=GNQ_N}
N 100 900 1560 900 {}
C {ipin.sym} 100 900 0 0 {name=p14 lab=VBP1}
N 100 940 1860 940 {}
C {ipin.sym} 100 940 0 0 {name=p15 lab=VBP2}
N 100 980 2160 980 {}
C {ipin.sym} 100 980 0 0 {name=p16 lab=VBN1}
N 100 1020 2460 1020 {}
C {ipin.sym} 100 1020 0 0 {name=p17 lab=VBN2}
N 100 300 1100 300 {}
C {ipin.sym} 100 300 0 0 {name=p18 lab=TANK_P}
N 1460 300 2460 300 {}
C {ipin.sym} 1460 300 0 0 {name=p19 lab=TANK_N}
T {Wire load estimates on the cell's inner nodes} 200 1300 0 0 0.3 0.3 {}
C {capa.sym} 200 1460 0 0 {name=CW24 value=35f}
T {wire load estimate} 215 1500 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 1430 3 0 {name=l97 lab=PTAIL}
N 200 1490 200 1510 {}
C {lab_pin.sym} 200 1510 0 0 {name=l98 lab=VSS}
C {capa.sym} 360 1460 0 0 {name=CW21 value=17f}
T {wire load estimate} 375 1500 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 1430 3 0 {name=l99 lab=PS1}
N 360 1490 360 1510 {}
C {lab_pin.sym} 360 1510 0 0 {name=l100 lab=VSS}
C {capa.sym} 520 1460 0 0 {name=CW22 value=17f}
T {wire load estimate} 535 1500 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1430 3 0 {name=l101 lab=PS2}
N 520 1490 520 1510 {}
C {lab_pin.sym} 520 1510 0 0 {name=l102 lab=VSS}
C {capa.sym} 680 1460 0 0 {name=CW17 value=18f}
T {wire load estimate} 695 1500 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 1430 3 0 {name=l103 lab=PA}
N 680 1490 680 1510 {}
C {lab_pin.sym} 680 1510 0 0 {name=l104 lab=VSS}
C {capa.sym} 840 1460 0 0 {name=CW18 value=18f}
T {wire load estimate} 855 1500 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 1430 3 0 {name=l105 lab=PB}
N 840 1490 840 1510 {}
C {lab_pin.sym} 840 1510 0 0 {name=l106 lab=VSS}
C {capa.sym} 1000 1460 0 0 {name=CW33 value=27f}
T {wire load estimate} 1015 1500 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 1430 3 0 {name=l107 lab=PCA}
N 1000 1490 1000 1510 {}
C {lab_pin.sym} 1000 1510 0 0 {name=l108 lab=VSS}
C {capa.sym} 1160 1460 0 0 {name=CW34 value=24f}
T {wire load estimate} 1175 1500 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 1430 3 0 {name=l109 lab=PCB}
N 1160 1490 1160 1510 {}
C {lab_pin.sym} 1160 1510 0 0 {name=l110 lab=VSS}
C {capa.sym} 1320 1460 0 0 {name=CW31 value=24f}
T {wire load estimate} 1335 1500 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 1430 3 0 {name=l111 lab=NCA}
N 1320 1490 1320 1510 {}
C {lab_pin.sym} 1320 1510 0 0 {name=l112 lab=VSS}
C {capa.sym} 200 1720 0 0 {name=CW32 value=26f}
T {wire load estimate} 215 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 1690 3 0 {name=l113 lab=NCB}
N 200 1750 200 1770 {}
C {lab_pin.sym} 200 1770 0 0 {name=l114 lab=VSS}
C {capa.sym} 360 1720 0 0 {name=CW15 value=23f}
T {wire load estimate} 375 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 1690 3 0 {name=l115 lab=NA}
N 360 1750 360 1770 {}
C {lab_pin.sym} 360 1770 0 0 {name=l116 lab=VSS}
C {capa.sym} 520 1720 0 0 {name=CW16 value=24f}
T {wire load estimate} 535 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1690 3 0 {name=l117 lab=NB}
N 520 1750 520 1770 {}
C {lab_pin.sym} 520 1770 0 0 {name=l118 lab=VSS}
C {capa.sym} 680 1720 0 0 {name=CW19 value=9f}
T {wire load estimate} 695 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 1690 3 0 {name=l119 lab=NS1A}
N 680 1750 680 1770 {}
C {lab_pin.sym} 680 1770 0 0 {name=l120 lab=VSS}
C {capa.sym} 840 1720 0 0 {name=CW20 value=9f}
T {wire load estimate} 855 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 1690 3 0 {name=l121 lab=NS2A}
N 840 1750 840 1770 {}
C {lab_pin.sym} 840 1770 0 0 {name=l122 lab=VSS}
C {capa.sym} 1000 1720 0 0 {name=CW19b value=9f}
T {wire load estimate} 1015 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 1690 3 0 {name=l123 lab=NS1B}
N 1000 1750 1000 1770 {}
C {lab_pin.sym} 1000 1770 0 0 {name=l124 lab=VSS}
C {capa.sym} 1160 1720 0 0 {name=CW20b value=9f}
T {wire load estimate} 1175 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 1690 3 0 {name=l125 lab=NS2B}
N 1160 1750 1160 1770 {}
C {lab_pin.sym} 1160 1770 0 0 {name=l126 lab=VSS}
C {capa.sym} 1320 1720 0 0 {name=CW23 value=25f}
T {wire load estimate} 1335 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 1690 3 0 {name=l127 lab=NTAIL}
N 1320 1750 1320 1770 {}
C {lab_pin.sym} 1320 1770 0 0 {name=l128 lab=VSS}
