v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -20 -6 0 0 0.3 0.3 {}
T {@name} 135 -122 0 0 0.2 0.2 {}
P 4 5 130 -110 -130 -110 -130 110 130 110 130 -110 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=RF_G dir=in}
L 4 -150 -100 -130 -100 {}
T {RF_G} -125 -104 0 0 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=TANK_P dir=out}
L 4 130 -100 150 -100 {}
T {TANK_P} 125 -104 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=TANK_N dir=out}
L 4 130 -60 150 -60 {}
T {TANK_N} 125 -64 0 1 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=EN_LNA dir=in}
L 4 -150 -60 -130 -60 {}
T {EN_LNA} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=TRIM0 dir=in}
L 4 -150 -20 -130 -20 {}
T {TRIM0} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=TRIM1 dir=in}
L 4 -150 20 -130 20 {}
T {TRIM1} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=VB_LNA dir=in}
L 4 -150 60 -130 60 {}
T {VB_LNA} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=PD dir=in}
L 4 -150 100 -130 100 {}
T {PD} -125 96 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=VDD dir=inout}
L 4 130 -20 150 -20 {}
T {VDD} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=VSS dir=inout}
L 4 130 20 150 20 {}
T {VSS} 125 16 0 1 0.2 0.2 {}
