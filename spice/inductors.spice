* Lumped inductor models

* Gate inductor, series L and R for a Q of 10 at 4 GHz
.subckt ind_l1 A B VSS l=8n q=10 fq=4g cpin=20f
L1 A mid {l}
R1 mid B {2*3.14159265*fq*l/q}
CA A VSS {cpin}
CB B VSS {cpin}
.ends ind_l1

* Centre-tapped tank inductor, two coupled halves
* The series R sets a Q of q for the differential mode, where each half sees
* L(1+k), so the tank is not flattered by the coupling.
.subckt ind_lct P N CT VSS l=3.7n k=0.6 q=10 fq=4g cpin=20f
LP P midp {l}
RP midp CT {2*3.14159265*fq*l*(1+k)/q}
LN CT midn {l}
RN midn N {2*3.14159265*fq*l*(1+k)/q}
KPN LP LN {k}
CP P VSS {cpin}
CN N VSS {cpin}
CCT CT VSS {cpin}
.ends ind_lct
