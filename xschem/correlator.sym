v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -40 -6 0 0 0.3 0.3 {}
T {@name} 135 -142 0 0 0.2 0.2 {}
P 4 5 130 -130 -130 -130 -130 130 130 130 130 -130 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=TANK_P dir=in}
L 4 -150 -110 -130 -110 {}
T {TANK_P} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=TANK_N dir=in}
L 4 -150 -90 -130 -90 {}
T {TANK_N} -125 -94 0 0 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=CORR_P dir=out}
L 4 130 -70 150 -70 {}
T {CORR_P} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=CORR_N dir=out}
L 4 130 -50 150 -50 {}
T {CORR_N} 125 -54 0 1 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=EN_RX dir=in}
L 4 -150 -30 -130 -30 {}
T {EN_RX} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=EN_LNA dir=in}
L 4 -150 -10 -130 -10 {}
T {EN_LNA} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=INT dir=in}
L 4 -150 10 -130 10 {}
T {INT} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=STB dir=in}
L 4 -150 30 -130 30 {}
T {STB} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=IB_CORR dir=in}
L 4 -150 50 -130 50 {}
T {IB_CORR} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=VCM dir=in}
L 4 -150 70 -130 70 {}
T {VCM} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=VDD dir=inout}
L 4 -150 90 -130 90 {}
T {VDD} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=VSS dir=inout}
L 4 -150 110 -130 110 {}
T {VSS} -125 106 0 0 0.2 0.2 {}
