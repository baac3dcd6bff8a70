v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -75 90 0 0 0.3 0.3 {}
T {@name} 105 -92 0 0 0.2 0.2 {}
P 4 5 100 -80 -100 -80 -100 80 100 80 100 -80 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=IB_CORR dir=in}
L 4 -120 -60 -100 -60 {}
T {IB_CORR} -95 -64 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=CORR_P dir=in}
L 4 -120 -20 -100 -20 {}
T {CORR_P} -95 -24 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=CORR_N dir=in}
L 4 -120 0 -100 0 {}
T {CORR_N} -95 -4 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VCM dir=in}
L 4 -120 20 -100 20 {}
T {VCM} -95 16 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VDD dir=inout}
L 4 -120 40 -100 40 {}
T {VDD} -95 36 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VSS dir=inout}
L 4 -120 60 -100 60 {}
T {VSS} -95 56 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=VBN dir=out}
L 4 100 -60 120 -60 {}
T {VBN} 95 -64 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=VBN1 dir=out}
L 4 100 -40 120 -40 {}
T {VBN1} 95 -44 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=VBN2 dir=out}
L 4 100 -20 120 -20 {}
T {VBN2} 95 -24 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=VBP1 dir=out}
L 4 100 0 120 0 {}
T {VBP1} 95 -4 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=VBP2 dir=out}
L 4 100 20 120 20 {}
T {VBP2} 95 16 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=VCP dir=out}
L 4 100 40 120 40 {}
T {VCP} 95 36 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=VBP_T dir=out}
L 4 100 60 120 60 {}
T {VBP_T} 95 56 0 1 0.2 0.2 {}
