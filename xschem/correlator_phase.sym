v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -80 110 0 0 0.3 0.3 {}
T {@name} 105 -112 0 0 0.2 0.2 {}
P 4 5 100 -100 -100 -100 -100 100 100 100 100 -100 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=EN_RX dir=in}
L 4 -120 -80 -100 -80 {}
T {EN_RX} -95 -84 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=EN_LNA dir=in}
L 4 -120 -60 -100 -60 {}
T {EN_LNA} -95 -64 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INT dir=in}
L 4 -120 -40 -100 -40 {}
T {INT} -95 -44 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=STB dir=in}
L 4 -120 -20 -100 -20 {}
T {STB} -95 -24 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
L 4 -120 0 -100 0 {}
T {VDD} -95 -4 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
L 4 -120 20 -100 20 {}
T {VSS} -95 16 0 0 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=EN_RX_B dir=out}
L 4 100 -80 120 -80 {}
T {EN_RX_B} 95 -84 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=ZERO dir=out}
L 4 100 -60 120 -60 {}
T {ZERO} 95 -64 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=ZERO_B dir=out}
L 4 100 -40 120 -40 {}
T {ZERO_B} 95 -44 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=IDLE dir=out}
L 4 100 -20 120 -20 {}
T {IDLE} 95 -24 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=IDLE_B dir=out}
L 4 100 0 120 0 {}
T {IDLE_B} 95 -4 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=RESET dir=out}
L 4 100 20 120 20 {}
T {RESET} 95 16 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=RESET_B dir=out}
L 4 100 40 120 40 {}
T {RESET_B} 95 36 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=LINK dir=out}
L 4 100 60 120 60 {}
T {LINK} 95 56 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=LINK_B dir=out}
L 4 100 80 120 80 {}
T {LINK_B} 95 76 0 1 0.2 0.2 {}
