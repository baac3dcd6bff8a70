v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -40 -6 0 0 0.3 0.3 {}
T {@name} 135 -52 0 0 0.2 0.2 {}
P 4 5 130 -40 -130 -40 -130 40 130 40 130 -40 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=AMP_OUT dir=in}
L 4 -150 -20 -130 -20 {}
T {AMP_OUT} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=VTH dir=in}
L 4 -150 0 -130 0 {}
T {VTH} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=STB dir=in}
L 4 -150 20 -130 20 {}
T {STB} -125 16 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=COMP dir=out}
L 4 130 -20 150 -20 {}
T {COMP} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=VDD dir=inout}
L 4 130 0 150 0 {}
T {VDD} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=VSS dir=inout}
L 4 130 20 150 20 {}
T {VSS} 125 16 0 1 0.2 0.2 {}
