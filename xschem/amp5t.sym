v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -40 -6 0 0 0.3 0.3 {}
T {@name} 135 -62 0 0 0.2 0.2 {}
P 4 5 130 -50 -130 -50 -130 50 130 50 130 -50 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=CORR_P dir=in}
L 4 -150 -30 -130 -30 {}
T {CORR_P} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=CORR_N dir=in}
L 4 -150 -10 -130 -10 {}
T {CORR_N} -125 -14 0 0 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=AMP_OUT dir=out}
L 4 130 -30 150 -30 {}
T {AMP_OUT} 125 -34 0 1 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=EN_RX dir=in}
L 4 -150 10 -130 10 {}
T {EN_RX} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=IB_AMP dir=in}
L 4 -150 30 -130 30 {}
T {IB_AMP} -125 26 0 0 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=VDD dir=inout}
L 4 130 -10 150 -10 {}
T {VDD} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=VSS dir=inout}
L 4 130 10 150 10 {}
T {VSS} 125 6 0 1 0.2 0.2 {}
