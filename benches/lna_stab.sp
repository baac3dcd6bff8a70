* LNA ringing after a current kick into TANK_P
.include spice/inductors.spice
.include spice/rx_core.spice

.param trim0=0 trim1=0

* supplies and bias
VDD VDD 0 {vdd}
VSS VSS 0 0
IREF VDD VB_LNA 33u
XMREF VB_LNA VB_LNA VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
IB_CORR VDD IB_CORR 10u
VVCM VCM_SRC 0 {vdd/2}
RVCM VCM_SRC VCM 1k

* control inputs through 1 kohm
VEN_LNA EN_LNA_SRC 0 {vdd}
REN_LNA EN_LNA_SRC EN_LNA 1k
VEN_RX EN_RX_SRC 0 {vdd}
REN_RX EN_RX_SRC EN_RX 1k
VINT INT_SRC 0 {vdd}
RINT INT_SRC INT 1k
VSTB STB_SRC 0 0
RSTB STB_SRC STB 1k
VPD PD_SRC 0 0
RPD PD_SRC PD 1k
VTRIM0 TRIM0_SRC 0 {vdd*trim0}
RTRIM0 TRIM0_SRC TRIM0 1k
VTRIM1 TRIM1_SRC 0 {vdd*trim1}
RTRIM1 TRIM1_SRC TRIM1 1k

* no input, 50 ohm source
VRF RF_SRC 0 dc 0 ac 2
RRF RF_SRC RFIN 50
XL1 RFIN RF_G VSS ind_l1
XLCT TANK_P TANK_N VDD VSS ind_lct
XDUT RF_G TANK_P TANK_N CORR_P CORR_N EN_LNA EN_RX INT STB TRIM0 TRIM1 PD VB_LNA IB_CORR VCM VDD VSS rx_core

* 20 ps, 1 mA kick at 1 ns
IKICK VSS TANK_P dc 0 pwl(0 0 1n 0 1.005n 1m 1.02n 1m 1.025n 0)

.control
set num_threads=1
save v(tank_p) v(tank_n)

* pick the trim code with the highest gain at 4 GHz
set best_code = -1
set best_gain = -1000
let code = 0
while code < 4
  let bit0 = code % 2
  let bit1 = floor(code / 2)
  alterparam trim0 = $&bit0
  alterparam trim1 = $&bit1
  reset
  ac lin 1 4g 4g
  let g4 = db(v(tank_p) - v(tank_n))
  echo trim code $&code: gain $&g4 dB at 4 GHz
  if g4 > $best_gain
    set best_gain = $&g4
    set best_code = $&code
  end
  setplot const
  let code = code + 1
end
if $best_code < 0
  echo trim search failed
  quit 1
end

* kick the tank at the chosen code
let bit0 = $best_code % 2
let bit1 = floor($best_code / 2)
alterparam trim0 = $&bit0
alterparam trim1 = $&bit1
reset
echo running the kick at trim code $best_code
tran 2p 3.4n 0 2p
let tend = time[length(time) - 1]
if tend < 3.39n
  echo transient stopped at $&tend
  quit 1
end
let vdiff = v(tank_p) - v(tank_n)
let offset = 0
meas tran offset find vdiff at=0.99n
let ring = abs(vdiff - offset)
let early = 0
let late = 1
meas tran early max ring from=1n to=1.25n
meas tran late max ring from=3n to=3.25n
echo first peak $&early V and 2 ns later $&late V
if early <= 0 or late <= 0
  echo no ringing to measure
  quit 1
end
let decay = 20 * log10(early / late)
echo decay_db = $&decay
.endc
.end
