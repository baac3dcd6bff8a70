v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -85 170 0 0 0.3 0.3 {}
T {@name} 105 -172 0 0 0.2 0.2 {}
P 4 5 100 -160 -100 -160 -100 160 100 160 100 -160 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=VCM dir=in}
L 4 -120 -140 -100 -140 {}
T {VCM} -95 -144 0 0 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=VBN dir=in}
L 4 -120 -120 -100 -120 {}
T {VBN} -95 -124 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=IB_CORR dir=in}
L 4 -120 -100 -100 -100 {}
T {IB_CORR} -95 -104 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=EN_RX dir=in}
L 4 -120 -80 -100 -80 {}
T {EN_RX} -95 -84 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=EN_RX_B dir=in}
L 4 -120 -60 -100 -60 {}
T {EN_RX_B} -95 -64 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=LINK dir=in}
L 4 -120 -40 -100 -40 {}
T {LINK} -95 -44 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=LINK_B dir=in}
L 4 -120 -20 -100 -20 {}
T {LINK_B} -95 -24 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=ZERO dir=in}
L 4 -120 0 -100 0 {}
T {ZERO} -95 -4 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=ZERO_B dir=in}
L 4 -120 20 -100 20 {}
T {ZERO_B} -95 16 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=IDLE dir=in}
L 4 -120 40 -100 40 {}
T {IDLE} -95 36 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=IDLE_B dir=in}
L 4 -120 60 -100 60 {}
T {IDLE_B} -95 56 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=RESET dir=in}
L 4 -120 80 -100 80 {}
T {RESET} -95 76 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=RESET_B dir=in}
L 4 -120 100 -100 100 {}
T {RESET_B} -95 96 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=VDD dir=inout}
L 4 -120 120 -100 120 {}
T {VDD} -95 116 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=VSS dir=inout}
L 4 -120 140 -100 140 {}
T {VSS} -95 136 0 0 0.2 0.2 {}
B 5 117.5 -142.5 122.5 -137.5 {name=OUT dir=inout}
L 4 100 -140 120 -140 {}
T {OUT} 95 -144 0 1 0.2 0.2 {}
