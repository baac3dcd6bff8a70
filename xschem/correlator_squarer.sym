v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -90 180 0 0 0.3 0.3 {}
T {@name} 115 -182 0 0 0.2 0.2 {}
P 4 5 110 -170 -110 -170 -110 170 110 170 110 -170 {}
B 5 -132.5 -152.5 -127.5 -147.5 {name=TANK_P dir=in}
L 4 -130 -150 -110 -150 {}
T {TANK_P} -105 -154 0 0 0.2 0.2 {}
B 5 -132.5 -132.5 -127.5 -127.5 {name=TANK_N dir=in}
L 4 -130 -130 -110 -130 {}
T {TANK_N} -105 -134 0 0 0.2 0.2 {}
B 5 -132.5 -112.5 -127.5 -107.5 {name=VBN dir=in}
L 4 -130 -110 -110 -110 {}
T {VBN} -105 -114 0 0 0.2 0.2 {}
B 5 -132.5 -92.5 -127.5 -87.5 {name=VBN1 dir=in}
L 4 -130 -90 -110 -90 {}
T {VBN1} -105 -94 0 0 0.2 0.2 {}
B 5 -132.5 -72.5 -127.5 -67.5 {name=VBN2 dir=in}
L 4 -130 -70 -110 -70 {}
T {VBN2} -105 -74 0 0 0.2 0.2 {}
B 5 -132.5 -52.5 -127.5 -47.5 {name=IB_CORR dir=in}
L 4 -130 -50 -110 -50 {}
T {IB_CORR} -105 -54 0 0 0.2 0.2 {}
B 5 -132.5 -32.5 -127.5 -27.5 {name=VBP_T dir=in}
L 4 -130 -30 -110 -30 {}
T {VBP_T} -105 -34 0 0 0.2 0.2 {}
B 5 -132.5 -12.5 -127.5 -7.5 {name=VBP1 dir=in}
L 4 -130 -10 -110 -10 {}
T {VBP1} -105 -14 0 0 0.2 0.2 {}
B 5 -132.5 7.5 -127.5 12.5 {name=VBP2 dir=in}
L 4 -130 10 -110 10 {}
T {VBP2} -105 6 0 0 0.2 0.2 {}
B 5 -132.5 27.5 -127.5 32.5 {name=VCP dir=in}
L 4 -130 30 -110 30 {}
T {VCP} -105 26 0 0 0.2 0.2 {}
B 5 -132.5 47.5 -127.5 52.5 {name=EN_RX dir=in}
L 4 -130 50 -110 50 {}
T {EN_RX} -105 46 0 0 0.2 0.2 {}
B 5 -132.5 67.5 -127.5 72.5 {name=EN_RX_B dir=in}
L 4 -130 70 -110 70 {}
T {EN_RX_B} -105 66 0 0 0.2 0.2 {}
B 5 -132.5 87.5 -127.5 92.5 {name=LINK dir=in}
L 4 -130 90 -110 90 {}
T {LINK} -105 86 0 0 0.2 0.2 {}
B 5 -132.5 107.5 -127.5 112.5 {name=LINK_B dir=in}
L 4 -130 110 -110 110 {}
T {LINK_B} -105 106 0 0 0.2 0.2 {}
B 5 -132.5 127.5 -127.5 132.5 {name=VDD dir=inout}
L 4 -130 130 -110 130 {}
T {VDD} -105 126 0 0 0.2 0.2 {}
B 5 -132.5 147.5 -127.5 152.5 {name=VSS dir=inout}
L 4 -130 150 -110 150 {}
T {VSS} -105 146 0 0 0.2 0.2 {}
B 5 127.5 -152.5 132.5 -147.5 {name=CORR_P dir=out}
L 4 110 -150 130 -150 {}
T {CORR_P} 105 -154 0 1 0.2 0.2 {}
B 5 127.5 -132.5 132.5 -127.5 {name=CORR_N dir=out}
L 4 110 -130 130 -130 {}
T {CORR_N} 105 -134 0 1 0.2 0.2 {}
B 5 127.5 -112.5 132.5 -107.5 {name=VCM dir=inout}
L 4 110 -110 130 -110 {}
T {VCM} 105 -114 0 1 0.2 0.2 {}
