v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with preamplifier} -1800 -860 0 0 0.5 0.5 {}
T {The long-channel strobe input starts the preamplifier 0.9 to 1.9 ns after STB, once AMP_OUT has settled from the correlator's hold edge, and the latch clock lags the preamplifier enable by another 0.3 to 0.6 ns, so AMP_OUT recovers from the preamplifier turn-on charge before the decision.} -1800 -820 0 0 0.25 0.25 {}
T {MK1 and MK2 return the charge that the preamplifier pair draws at turn-on. Their width was tuned with the kickback bench at all four corners. MR1 and MR2 hold both preamplifier outputs at VDD while the preamplifier is off, so that no decision leaves a state for the next one.} -1800 -795 0 0 0.25 0.25 {}
N -1680 -200 -1680 -170 {lab=VSS}
N -1680 -400 -1680 -430 {lab=VDD}
N -1440 -200 -1440 -170 {lab=VSS}
N -1440 -400 -1440 -430 {lab=VDD}
N -1200 -200 -1200 -170 {lab=VSS}
N -1200 -400 -1200 -430 {lab=VDD}
N -960 -200 -960 -170 {lab=VSS}
N -960 -400 -960 -430 {lab=VDD}
N -720 -200 -720 -170 {lab=VSS}
N -720 -400 -720 -430 {lab=VDD}
N -480 -200 -480 -170 {lab=VSS}
N -480 -400 -480 -430 {lab=VDD}
N 300 220 300 250 {lab=VSS}
N 20 -400 20 -430 {lab=VDD}
N 580 -400 580 -430 {lab=VDD}
N 1350 280 1350 310 {lab=VSS}
N 1120 -400 1120 -430 {lab=VDD}
N 1580 -400 1580 -430 {lab=VDD}
N 1230 -400 1230 -430 {lab=VDD}
N 1470 -400 1470 -430 {lab=VDD}
N 1230 -150 1230 -180 {lab=VDD}
N 1470 -150 1470 -180 {lab=VDD}
N 1970 -200 1970 -170 {lab=VSS}
N 1970 -400 1970 -430 {lab=VDD}
N 2270 -200 2270 -170 {lab=VSS}
N 2270 -400 2270 -430 {lab=VDD}
N 1120 -370 1120 -290 {lab=OUT_A}
N 1120 -180 1120 -290 {lab=OUT_A}
N 1230 -370 1230 -290 {lab=OUT_A}
N 1620 -400 1620 -290 {lab=OUT_A}
N 1620 -150 1620 -290 {lab=OUT_A}
N 2230 -400 2230 -290 {lab=OUT_A}
N 2230 -200 2230 -290 {lab=OUT_A}
N 1120 -290 2230 -290 {lab=OUT_A}
N 1080 -400 1080 -300 {lab=OUT_T}
N 1080 -150 1080 -300 {lab=OUT_T}
N 1470 -370 1470 -300 {lab=OUT_T}
N 1580 -370 1580 -300 {lab=OUT_T}
N 1580 -180 1580 -300 {lab=OUT_T}
N 1930 -400 1930 -300 {lab=OUT_T}
N 1930 -200 1930 -300 {lab=OUT_T}
N 1080 -300 1930 -300 {lab=OUT_T}
N -1440 -370 -1440 -210 {lab=PRE_ON}
N -1440 -230 -1440 -210 {lab=PRE_ON}
N -1240 -400 -1240 -210 {lab=PRE_ON}
N -1240 -200 -1240 -210 {lab=PRE_ON}
N 260 220 260 -210 {lab=PRE_ON}
N -1440 -210 260 -210 {lab=PRE_ON}
N -1680 -370 -1580 -370 {lab=STROBE_B}
N -1680 -230 -1580 -230 {lab=STROBE_B}
N -1480 -400 -1580 -400 {lab=STROBE_B}
N -1480 -200 -1580 -200 {lab=STROBE_B}
N -1580 -400 -1580 -200 {lab=STROBE_B}
N -1200 -370 -1100 -370 {lab=DELAY1}
N -1200 -230 -1100 -230 {lab=DELAY1}
N -1000 -400 -1100 -400 {lab=DELAY1}
N -1000 -200 -1100 -200 {lab=DELAY1}
N -1100 -400 -1100 -200 {lab=DELAY1}
N -720 -370 -620 -370 {lab=DELAY3}
N -720 -230 -620 -230 {lab=DELAY3}
N -520 -400 -620 -400 {lab=DELAY3}
N -520 -200 -620 -200 {lab=DELAY3}
N -620 -400 -620 -200 {lab=DELAY3}
N -20 -400 10 -400 {lab=PRE_A}
N 20 -370 10 -370 {lab=PRE_A}
N 20 -230 10 -230 {lab=PRE_A}
N 1080 80 10 80 {lab=PRE_A}
N 10 -400 10 80 {lab=PRE_A}
N 620 0 840 0 {lab=VTH}
N 760 0 840 0 {lab=VTH}
N 800 90 840 90 {lab=VTH}
N 870 250 840 250 {lab=VTH}
N 840 0 840 250 {lab=VTH}
N -1800 -300 -1750 -300 {lab=STB}
N -1720 -400 -1750 -400 {lab=STB}
N -1720 -200 -1750 -200 {lab=STB}
N -1750 -400 -1750 -200 {lab=STB}
N -270 250 -240 250 {lab=AMP_OUT}
N -200 0 -240 0 {lab=AMP_OUT}
N -20 0 -240 0 {lab=AMP_OUT}
N -240 0 -240 250 {lab=AMP_OUT}
N 20 30 300 30 {lab=PRE_TAIL}
N 580 30 300 30 {lab=PRE_TAIL}
N 300 30 300 190 {lab=PRE_TAIL}
N 1120 -120 1160 -120 {lab=SIDE_A}
N 1120 50 1160 50 {lab=SIDE_A}
N 1230 -120 1160 -120 {lab=SIDE_A}
N 1160 -120 1160 50 {lab=SIDE_A}
N 1120 110 1350 110 {lab=LATCH_TAIL}
N 1580 110 1350 110 {lab=LATCH_TAIL}
N 1350 110 1350 250 {lab=LATCH_TAIL}
N 1470 -120 1540 -120 {lab=SIDE_T}
N 1580 -120 1540 -120 {lab=SIDE_T}
N 1580 50 1540 50 {lab=SIDE_T}
N 1540 -120 1540 50 {lab=SIDE_T}
N 1970 -370 2010 -370 {lab=COMP}
N 1970 -230 2010 -230 {lab=COMP}
N 2080 -300 2010 -300 {lab=COMP}
N 2010 -370 2010 -230 {lab=COMP}
N 20 -170 20 -30 {lab=CASCODE_A}
N 580 -170 580 -30 {lab=CASCODE_T}
N 2270 -370 2270 -230 {lab=COMP_B}
N -130 -400 -130 -430 {lab=VDD}
N -130 -370 10 -370 {lab=PRE_A}
N 730 -400 730 -430 {lab=VDD}
N 730 -370 580 -370 {lab=PRE_T}
C {sky130_fd_pr/nfet_01v8.sym} -1700 -200 0 0 {name=MS1N W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {slow fall, starts the preamp after the hold} -1770 -158 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1700 -400 0 0 {name=MS1P W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {strobe input, quick reset} -1770 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1460 -200 0 0 {name=MS2N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives preamp tail and compensation} -1530 -158 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1460 -400 0 0 {name=MS2P W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives preamp tail and compensation} -1530 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1220 -200 0 0 {name=MD1N W=0.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {latch delay, lets the preamp settle} -1290 -158 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1220 -400 0 0 {name=MD1P W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {latch delay, lets the preamp settle} -1290 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -980 -200 0 0 {name=MD2N W=0.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {latch delay, lets the preamp settle} -1050 -158 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -980 -400 0 0 {name=MD2P W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {latch delay, lets the preamp settle} -1050 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -740 -200 0 0 {name=MD3N W=0.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {latch delay, lets the preamp settle} -810 -158 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -740 -400 0 0 {name=MD3P W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {latch delay, lets the preamp settle} -810 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -200 0 0 {name=MD4N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives latch tail and resets} -570 -158 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -400 0 0 {name=MD4P W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives latch tail and resets} -570 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MA6 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cascode, blocks latch kickback} -70 -158 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 1 {name=MA7 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cascode, blocks latch kickback} 530 -158 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MA1 W=4.0 L=0.3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {preamp pair, area for offset} -70 42 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 1 {name=MA2 W=4.0 L=0.3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {preamp pair, area for offset} 530 42 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 220 0 0 {name=MA3 W=1.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {preamp switch, sets its current} 210 262 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MA4 W=4.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {diode load, gain near 3} -70 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 1 {name=MA5 W=4.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {diode load, gain near 3} 530 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -250 250 0 0 {name=MK1 W=1.15 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cancels preamp turn-on charge} -320 292 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 250 0 1 {name=MK2 W=1.15 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cancels preamp turn-on charge} 780 292 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 80 0 0 {name=ML1 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {latch input pair} 1030 122 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 80 0 1 {name=ML2 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {latch input pair} 1530 122 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1330 280 0 0 {name=ML3 W=8.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {latch tail} 1260 322 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -150 0 0 {name=ML4 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cross-coupled pair} 1030 -108 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -150 0 1 {name=ML5 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cross-coupled pair} 1530 -108 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=ML6 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cross-coupled pair} 1030 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 1 {name=ML7 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cross-coupled pair} 1530 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -400 0 1 {name=ML8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reset} 1180 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -400 0 0 {name=ML9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reset} 1380 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -150 0 1 {name=ML10 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reset} 1180 -108 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -150 0 0 {name=ML11 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reset} 1380 -108 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1950 -200 0 0 {name=MO1N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output driver} 1880 -158 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1950 -400 0 0 {name=MO1P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output driver} 1880 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 -200 0 0 {name=MO2N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {balances the latch load} 2180 -158 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 -400 0 0 {name=MO2P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {balances the latch load} 2180 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 120 0 0 {name=C1 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
T {threshold decoupling, 1 pF} 845 130 0 0 0.2 0.2 {}
C {capa.sym} -1700 650 0 0 {name=CW1 value=2f}
T {wire load estimate} -1655 660 0 0 0.2 0.2 {}
C {capa.sym} -1500 650 0 0 {name=CW2 value=2f}
T {wire load estimate} -1455 660 0 0 0.2 0.2 {}
C {capa.sym} -1300 650 0 0 {name=CW3 value=2f}
T {wire load estimate} -1255 660 0 0 0.2 0.2 {}
C {capa.sym} -1100 650 0 0 {name=CW4 value=2f}
T {wire load estimate} -1055 660 0 0 0.2 0.2 {}
C {capa.sym} -900 650 0 0 {name=CW5 value=2f}
T {wire load estimate} -855 660 0 0 0.2 0.2 {}
C {capa.sym} -700 650 0 0 {name=CW6 value=2f}
T {wire load estimate} -655 660 0 0 0.2 0.2 {}
C {capa.sym} -500 650 0 0 {name=CW7 value=2f}
T {wire load estimate} -455 660 0 0 0.2 0.2 {}
C {capa.sym} -300 650 0 0 {name=CW8 value=2f}
T {wire load estimate} -255 660 0 0 0.2 0.2 {}
C {capa.sym} -100 650 0 0 {name=CW9 value=2f}
T {wire load estimate} -55 660 0 0 0.2 0.2 {}
C {capa.sym} 100 650 0 0 {name=CW10 value=2f}
T {wire load estimate} 145 660 0 0 0.2 0.2 {}
C {capa.sym} 300 650 0 0 {name=CW11 value=2f}
T {wire load estimate} 345 660 0 0 0.2 0.2 {}
C {capa.sym} 500 650 0 0 {name=CW12 value=2f}
T {wire load estimate} 545 660 0 0 0.2 0.2 {}
C {ipin.sym} -1800 -300 0 0 {name=p_stb lab=STB}
C {ipin.sym} -200 0 0 0 {name=p_amp_out lab=AMP_OUT}
C {ipin.sym} 760 0 0 0 {name=p_vth lab=VTH}
C {opin.sym} 2080 -300 0 0 {name=p_comp lab=COMP}
C {iopin.sym} -1800 -700 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -1800 -660 0 0 {name=p_vss lab=VSS}
C {lab_pin.sym} -1680 -170 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} -1680 -430 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -1440 -170 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -1440 -430 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} -1200 -170 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} -1200 -430 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -960 -170 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -960 -430 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} -720 -170 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -720 -430 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -480 -230 0 1 {name=l11 lab=LATCH_CLOCK}
C {lab_pin.sym} -480 -170 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} -480 -430 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -480 -370 0 1 {name=l14 lab=LATCH_CLOCK}
C {lab_pin.sym} -20 -200 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 620 -200 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 300 250 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 20 -430 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 580 -430 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} -230 250 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 830 250 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 1120 80 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1580 80 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1310 280 0 0 {name=l28 lab=LATCH_CLOCK}
C {lab_pin.sym} 1350 310 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1120 -150 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1580 -150 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1120 -430 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 1580 -430 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1230 -430 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 1270 -400 0 1 {name=l35 lab=LATCH_CLOCK}
C {lab_pin.sym} 1470 -430 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 1430 -400 0 0 {name=l37 lab=LATCH_CLOCK}
C {lab_pin.sym} 1230 -180 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1270 -150 0 1 {name=l39 lab=LATCH_CLOCK}
C {lab_pin.sym} 1470 -180 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1430 -150 0 0 {name=l41 lab=LATCH_CLOCK}
C {lab_pin.sym} 1970 -170 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1970 -430 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 2270 -170 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 2270 -430 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 800 150 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} -1700 620 0 1 {name=l47 lab=STROBE_B}
C {lab_pin.sym} -1700 680 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} -1500 620 0 1 {name=l49 lab=PRE_ON}
C {lab_pin.sym} -1500 680 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} -1300 620 0 1 {name=l51 lab=LATCH_CLOCK}
C {lab_pin.sym} -1300 680 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} -1100 620 0 1 {name=l53 lab=PRE_A}
C {lab_pin.sym} -1100 680 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} -900 620 0 1 {name=l55 lab=PRE_T}
C {lab_pin.sym} -900 680 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} -700 620 0 1 {name=l57 lab=PRE_TAIL}
C {lab_pin.sym} -700 680 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} -500 620 0 1 {name=l59 lab=LATCH_TAIL}
C {lab_pin.sym} -500 680 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} -300 620 0 1 {name=l61 lab=SIDE_A}
C {lab_pin.sym} -300 680 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} -100 620 0 1 {name=l63 lab=SIDE_T}
C {lab_pin.sym} -100 680 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 100 620 0 1 {name=l65 lab=OUT_A}
C {lab_pin.sym} 100 680 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 300 620 0 1 {name=l67 lab=OUT_T}
C {lab_pin.sym} 300 680 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 500 620 0 1 {name=l69 lab=COMP_B}
C {lab_pin.sym} 500 680 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} -960 -230 0 1 {name=l71 lab=DELAY2}
C {lab_pin.sym} -960 -370 0 1 {name=l72 lab=DELAY2}
C {lab_pin.sym} -760 -200 0 1 {name=l73 lab=DELAY2}
C {lab_pin.sym} -760 -400 0 1 {name=l74 lab=DELAY2}
C {lab_pin.sym} -230 220 0 1 {name=l75 lab=DELAY2}
C {lab_pin.sym} -230 280 0 1 {name=l76 lab=DELAY2}
C {lab_pin.sym} 830 220 0 1 {name=l77 lab=DELAY2}
C {lab_pin.sym} 830 280 0 1 {name=l78 lab=DELAY2}
C {lab_pin.sym} 1120 -180 0 1 {name=l79 lab=OUT_A}
C {lab_pin.sym} 1080 -150 0 1 {name=l80 lab=OUT_T}
C {lab_pin.sym} -1440 -230 0 1 {name=l81 lab=PRE_ON}
C {lab_pin.sym} -1680 -230 0 1 {name=l82 lab=STROBE_B}
C {lab_pin.sym} -1200 -230 0 1 {name=l83 lab=DELAY1}
C {lab_pin.sym} -720 -230 0 1 {name=l84 lab=DELAY3}
C {lab_pin.sym} 20 -230 0 1 {name=l85 lab=PRE_A}
C {lab_pin.sym} 580 -230 0 1 {name=l86 lab=PRE_T}
C {lab_pin.sym} 620 -400 0 1 {name=l87 lab=PRE_T}
C {lab_pin.sym} 580 -370 0 1 {name=l88 lab=PRE_T}
C {lab_pin.sym} 1620 80 0 1 {name=l89 lab=PRE_T}
C {lab_pin.sym} 20 30 0 1 {name=l90 lab=PRE_TAIL}
C {lab_pin.sym} 1120 50 0 1 {name=l91 lab=SIDE_A}
C {lab_pin.sym} 1120 110 0 1 {name=l92 lab=LATCH_TAIL}
C {lab_pin.sym} 1580 50 0 1 {name=l93 lab=SIDE_T}
C {lab_pin.sym} 20 -170 0 1 {name=l94 lab=CASCODE_A}
C {lab_pin.sym} 580 -170 0 1 {name=l95 lab=CASCODE_T}
C {lab_pin.sym} 2270 -230 0 1 {name=l96 lab=COMP_B}
C {sky130_fd_pr/pfet_01v8.sym} -150 -400 0 0 {name=MR1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clears the preamp, small load on PRE} -420 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -400 0 1 {name=MR2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clears the preamp, small load on PRE} 790 -358 0 0 0.2 0.2 {}
C {lab_pin.sym} -170 -400 0 0 {name=l97 lab=PRE_ON}
C {lab_pin.sym} -130 -430 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 770 -400 0 1 {name=l99 lab=PRE_ON}
C {lab_pin.sym} 730 -430 0 0 {name=l100 lab=VDD}
