v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Correlator: stacked current-reuse squarer with auto-zero} -400 -1000 0 0 0.6 0.6 {}
T {The squarer multiplies the tank voltage by itself in a pmos and an nmos Gilbert cell that share one bias current. Its output current charges CORR_P and CORR_N while LINK is high.} -400 -950 0 0 0.25 0.25 {}
T {Each output has a current memory that stores the squarer's offset current during ZERO and subtracts it afterwards. The phase logic derives ZERO, IDLE, RESET and LINK from the receiver's enables.} -400 -925 0 0 0.25 0.25 {}
T {The bias sheet holds the current ladders and the common-mode loop that keeps the mean output at VCM.} -400 -900 0 0 0.25 0.25 {}
T {The CW capacitors, on every sheet, are wire-load estimates for the block bench: each is its net's wiring in the extraction of the drawn core, taken to VSS.} -400 -875 0 0 0.25 0.25 {}
C {correlator_phase.sym} 700 0 0 0 {name=xphase}
C {correlator_bias.sym} 700 520 0 0 {name=xbias}
C {correlator_squarer.sym} 1540 180 0 0 {name=xsquarer}
C {correlator_memory.sym} 2220 0 0 0 {name=xmemory_p}
C {correlator_memory.sym} 2220 480 0 0 {name=xmemory_n}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=TANK_P}
C {ipin.sym} 0 -380 0 0 {name=p2 lab=TANK_N}
C {ipin.sym} 0 -360 0 0 {name=p3 lab=EN_RX}
C {ipin.sym} 0 -340 0 0 {name=p4 lab=EN_LNA}
C {ipin.sym} 0 -320 0 0 {name=p5 lab=INT}
C {ipin.sym} 0 -300 0 0 {name=p6 lab=STB}
C {ipin.sym} 0 -280 0 0 {name=p7 lab=IB_CORR}
C {ipin.sym} 0 -260 0 0 {name=p8 lab=VCM}
C {iopin.sym} 0 -240 0 1 {name=p9 lab=VDD}
C {iopin.sym} 0 -220 0 1 {name=p10 lab=VSS}
C {opin.sym} 2600 -400 0 0 {name=p11 lab=CORR_P}
C {opin.sym} 2600 -380 0 0 {name=p12 lab=CORR_N}
N 580 500 100 500 {}
N 1670 30 1710 30 {}
N 2340 -140 2380 -140 {}
N 2600 -400 2380 -400 {}
N 100 -190 2380 -190 {}
N 100 760 -240 760 {}
C {capa.sym} -240 790 0 0 {name=CW11 value=57f}
T {wire load estimate on CORR_P} -225 830 0 0 0.2 0.2 {}
N -240 820 -240 840 {}
C {lab_pin.sym} -240 840 0 0 {name=l1 lab=VSS}
N 100 -190 100 500 {}
N 100 500 100 760 {}
N 1710 -190 1710 30 {}
N 2380 -400 2380 -190 {}
N 2380 -190 2380 -140 {}
N 1410 30 860 30 {}
N 0 -400 120 -400 {}
N 120 -210 860 -210 {}
N 120 890 -420 890 {}
C {capa.sym} -420 920 0 0 {name=CW1 value=69f}
T {wire load estimate on TANK_P} -405 960 0 0 0.2 0.2 {}
N -420 950 -420 970 {}
C {lab_pin.sym} -420 970 0 0 {name=l2 lab=VSS}
N 860 -210 860 30 {}
N 120 -400 120 -210 {}
N 120 -210 120 890 {}
N 580 520 140 520 {}
N 1670 50 1730 50 {}
N 2340 340 2400 340 {}
N 2600 -380 2400 -380 {}
N 140 -230 2400 -230 {}
N 140 1020 -600 1020 {}
C {capa.sym} -600 1050 0 0 {name=CW12 value=43f}
T {wire load estimate on CORR_N} -585 1090 0 0 0.2 0.2 {}
N -600 1080 -600 1100 {}
C {lab_pin.sym} -600 1100 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 1050 0 0 {name=C16 model=cap_mim_m3_1 W=2.7 L=2.7 MF=1 spiceprefix=X}
T {balances CORR_P's longer} -785 1090 0 0 0.2 0.2 {}
T {wiring in the drawn core} -785 1103 0 0 0.2 0.2 {}
N -800 1020 -600 1020 {}
N -800 1080 -800 1130 {}
C {lab_pin.sym} -800 1130 0 0 {name=l40 lab=VSS}
N 140 -230 140 520 {}
N 140 520 140 1020 {}
N 1730 -230 1730 50 {}
N 2400 -380 2400 -230 {}
N 2400 -230 2400 340 {}
N 1410 50 880 50 {}
N 0 -380 160 -380 {}
N 160 -250 880 -250 {}
N 160 1150 -780 1150 {}
C {capa.sym} -780 1180 0 0 {name=CW2 value=66f}
T {wire load estimate on TANK_N} -765 1220 0 0 0.2 0.2 {}
N -780 1210 -780 1230 {}
C {lab_pin.sym} -780 1230 0 0 {name=l4 lab=VSS}
N 880 -250 880 50 {}
N 160 -380 160 -250 {}
N 160 -250 160 1150 {}
N 580 -80 180 -80 {}
N 1410 230 900 230 {}
N 2100 -80 1750 -80 {}
N 2100 400 1750 400 {}
N 0 -360 180 -360 {}
N 180 -270 1750 -270 {}
N 180 -360 180 -270 {}
N 180 -270 180 -80 {}
N 900 -270 900 230 {}
N 1750 -270 1750 -80 {}
N 1750 -80 1750 400 {}
N 580 -60 200 -60 {}
N 0 -340 200 -340 {}
N 200 -340 200 -60 {}
N 580 -40 220 -40 {}
N 0 -320 220 -320 {}
N 220 -320 220 -40 {}
N 580 -20 240 -20 {}
N 0 -300 240 -300 {}
N 240 -300 240 -20 {}
N 580 460 260 460 {}
N 1410 130 920 130 {}
N 2100 -100 1770 -100 {}
N 2100 380 1770 380 {}
N 0 -280 260 -280 {}
N 260 -290 1770 -290 {}
N 260 -290 260 -280 {}
N 260 -280 260 460 {}
N 920 -290 920 130 {}
N 1770 -290 1770 -100 {}
N 1770 -100 1770 380 {}
N 580 540 280 540 {}
N 1670 70 1790 70 {}
N 2100 -140 1790 -140 {}
N 2100 340 1790 340 {}
N 0 -260 280 -260 {}
N 280 -310 1790 -310 {}
N 280 1280 -960 1280 {}
C {capa.sym} -960 1310 0 0 {name=CW36 value=149f}
T {wire load estimate on VCM} -945 1350 0 0 0.2 0.2 {}
N -960 1340 -960 1360 {}
C {lab_pin.sym} -960 1360 0 0 {name=l5 lab=VSS}
N 280 -310 280 -260 {}
N 280 -260 280 540 {}
N 280 540 280 1280 {}
N 1790 -310 1790 -140 {}
N 1790 -140 1790 70 {}
N 1790 70 1790 340 {}
N 580 0 300 0 {}
N 580 560 300 560 {}
N 1410 310 940 310 {}
N 2100 120 1810 120 {}
N 2100 600 1810 600 {}
N 0 -240 300 -240 {}
N 300 -330 1810 -330 {}
N 300 -330 300 -240 {}
N 300 -240 300 0 {}
N 300 0 300 560 {}
N 940 -330 940 310 {}
N 1810 -330 1810 120 {}
N 1810 120 1810 600 {}
N 580 20 320 20 {}
N 580 580 320 580 {}
N 1410 330 960 330 {}
N 2100 140 1830 140 {}
N 2100 620 1830 620 {}
N 0 -220 320 -220 {}
N 320 -350 1830 -350 {}
N 320 -350 320 -220 {}
N 320 -220 320 20 {}
N 320 20 320 580 {}
N 960 -350 960 330 {}
N 1830 -350 1830 140 {}
N 1830 140 1830 620 {}
N 820 460 980 460 {}
C {lab_wire.sym} 976 460 0 0 {name=l6 lab=VBN}
N 1410 70 980 70 {}
N 2100 -120 1850 -120 {}
N 2100 360 1850 360 {}
N 980 -370 1850 -370 {}
N 980 -370 980 70 {}
N 980 70 980 460 {}
N 1850 -370 1850 -120 {}
N 1850 -120 1850 360 {}
N 820 -80 1000 -80 {}
C {lab_wire.sym} 996 -80 0 0 {name=l7 lab=EN_RX_B}
N 1410 250 1000 250 {}
N 2100 -60 1870 -60 {}
N 2100 420 1870 420 {}
N 1000 -390 1870 -390 {}
N 1000 -390 1000 -80 {}
N 1000 -80 1000 250 {}
N 1870 -390 1870 -60 {}
N 1870 -60 1870 420 {}
N 820 -60 1020 -60 {}
C {lab_wire.sym} 1016 -60 0 0 {name=l8 lab=ZERO}
N 2100 0 1890 0 {}
N 2100 480 1890 480 {}
N 1020 -410 1890 -410 {}
N 1020 -410 1020 -60 {}
N 1890 -410 1890 0 {}
N 1890 0 1890 480 {}
N 820 -40 1040 -40 {}
C {lab_wire.sym} 1036 -40 0 0 {name=l9 lab=ZERO_B}
N 2100 20 1910 20 {}
N 2100 500 1910 500 {}
N 1040 -430 1910 -430 {}
N 1040 -430 1040 -40 {}
N 1910 -430 1910 20 {}
N 1910 20 1910 500 {}
N 820 60 1060 60 {}
C {lab_wire.sym} 1056 60 0 0 {name=l10 lab=LINK}
N 1410 270 1060 270 {}
N 2100 -40 1930 -40 {}
N 2100 440 1930 440 {}
N 1060 -450 1930 -450 {}
N 1060 -450 1060 60 {}
N 1060 60 1060 270 {}
N 1930 -450 1930 -40 {}
N 1930 -40 1930 440 {}
N 820 -20 1080 -20 {}
C {lab_wire.sym} 1076 -20 0 0 {name=l11 lab=IDLE}
N 2100 40 1950 40 {}
N 2100 520 1950 520 {}
N 1080 -470 1950 -470 {}
N 1080 -470 1080 -20 {}
N 1950 -470 1950 40 {}
N 1950 40 1950 520 {}
N 820 80 1100 80 {}
C {lab_wire.sym} 1096 80 0 0 {name=l12 lab=LINK_B}
N 1410 290 1100 290 {}
N 2100 -20 1970 -20 {}
N 2100 460 1970 460 {}
N 1100 -490 1970 -490 {}
N 1100 -490 1100 80 {}
N 1100 80 1100 290 {}
N 1970 -490 1970 -20 {}
N 1970 -20 1970 460 {}
N 820 0 1120 0 {}
C {lab_wire.sym} 1116 0 0 0 {name=l13 lab=IDLE_B}
N 2100 60 1990 60 {}
N 2100 540 1990 540 {}
N 1120 -510 1990 -510 {}
N 1120 -510 1120 0 {}
N 1990 -510 1990 60 {}
N 1990 60 1990 540 {}
N 820 20 1140 20 {}
C {lab_wire.sym} 1136 20 0 0 {name=l14 lab=RESET}
N 2100 80 2010 80 {}
N 2100 560 2010 560 {}
N 1140 -530 2010 -530 {}
N 1140 -530 1140 20 {}
N 2010 -530 2010 80 {}
N 2010 80 2010 560 {}
N 820 40 1160 40 {}
C {lab_wire.sym} 1156 40 0 0 {name=l15 lab=RESET_B}
N 2100 100 2030 100 {}
N 2100 580 2030 580 {}
N 1160 -550 2030 -550 {}
N 1160 -550 1160 40 {}
N 2030 -550 2030 100 {}
N 2030 100 2030 580 {}
N 820 480 1180 480 {}
C {lab_wire.sym} 1176 480 0 0 {name=l16 lab=VBN1}
N 1410 90 1180 90 {}
N 1180 90 1180 480 {}
N 820 500 1200 500 {}
C {lab_wire.sym} 1196 500 0 0 {name=l17 lab=VBN2}
N 1410 110 1200 110 {}
N 1200 110 1200 500 {}
N 820 580 1220 580 {}
C {lab_wire.sym} 1216 580 0 0 {name=l18 lab=VBP_T}
N 1410 150 1220 150 {}
N 1220 150 1220 580 {}
N 820 520 1240 520 {}
C {lab_wire.sym} 1236 520 0 0 {name=l19 lab=VBP1}
N 1410 170 1240 170 {}
N 1240 170 1240 520 {}
N 820 540 1260 540 {}
C {lab_wire.sym} 1256 540 0 0 {name=l20 lab=VBP2}
N 1410 190 1260 190 {}
N 1260 190 1260 540 {}
N 820 560 1280 560 {}
C {lab_wire.sym} 1276 560 0 0 {name=l21 lab=VCP}
N 1410 210 1280 210 {}
N 1280 210 1280 560 {}
