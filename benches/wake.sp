* LNA wake-up with a continuous -40 dBm tone
.include spice/inductors.spice
.include spice/rx_core.spice

.param trim0=0 trim1=0 phase=0

* supplies and bias
VDD VDD 0 {vdd}
VSS VSS 0 0
IREF VDD VB_LNA 33u
XMREF VB_LNA VB_LNA VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
IB_CORR VDD IB_CORR 10u
VVCM VCM_SRC 0 {vdd/2}
RVCM VCM_SRC VCM 1k

* control inputs through 1 kohm
* EN_LNA is high for the trim search and rises at 3 ns in the transient
VEN_LNA EN_LNA_SRC 0 dc {vdd} pwl(0 0 2.95n 0 3.05n {vdd})
REN_LNA EN_LNA_SRC EN_LNA 1k
VEN_RX EN_RX_SRC 0 {vdd}
REN_RX EN_RX_SRC EN_RX 1k
VINT INT_SRC 0 0
RINT INT_SRC INT 1k
VSTB STB_SRC 0 0
RSTB STB_SRC STB 1k
VPD PD_SRC 0 0
RPD PD_SRC PD 1k
VTRIM0 TRIM0_SRC 0 {vdd*trim0}
RTRIM0 TRIM0_SRC TRIM0 1k
VTRIM1 TRIM1_SRC 0 {vdd*trim1}
RTRIM1 TRIM1_SRC TRIM1 1k

* -40 dBm tone, 3.16 mV at a matched input; the EN_LNA edge is twelve carrier periods in
VRF RF_SRC 0 dc 0 ac 2 sin(0 6.32m 4g 0 0 {phase})
RRF RF_SRC RFIN 50
XL1 RFIN RF_G VSS ind_l1
XLCT TANK_P TANK_N VDD VSS ind_lct
XDUT RF_G TANK_P TANK_N CORR_P CORR_N EN_LNA EN_RX INT STB TRIM0 TRIM1 PD VB_LNA IB_CORR VCM VDD VSS rx_core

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

* expected settled amplitude from the AC gain at the chosen code
let bit0 = $best_code % 2
let bit1 = floor($best_code / 2)
alterparam trim0 = $&bit0
alterparam trim1 = $&bit1
reset
ac lin 1 4g 4g
let expected = 3.16m * abs(v(tank_p) - v(tank_n))
set expected_v = $&expected
echo trim code $best_code, expected envelope $expected_v V

* settling at four carrier phases
set worst = 0
foreach phase 0 90 180 270
  alterparam phase = $phase
  reset
  tran 5p 8.2n 0 5p
  let tend = time[length(time) - 1]
  let settle = 99
  if tend > 8.19n
    let vd = abs(v(tank_p) - v(tank_n))

    * envelope: peak of |vd| over half a carrier period centred on each 10 ps sample
    let samples = 501
    let envelope = vector(samples)
    let k = 0
    while k < samples
      let tlo = 3n + k * 10p - 62.5p
      let thi = tlo + 125p
      let peak = -1
      meas tran peak max vd from=$&tlo to=$&thi
      let envelope[k] = peak
      let k = k + 1
    end

    * last exit from the 1 dB band around the envelope 5 ns after the edge
    let final = envelope[samples - 1]
    let settle = 0
    let k = 0
    while k < samples
      if envelope[k] > final * 1.122 or envelope[k] < final * 0.891
        let settle = (k + 1) * 0.01
      end
      let k = k + 1
    end
    echo phase $phase: settled envelope $&final V
    if final < $expected_v * 0.708
      echo settled envelope more than 3 dB below the AC gain
      let settle = 99
    end
  else
    echo phase $phase: transient stopped at $&tend
  end
  echo settle_ns_$phase = $&settle
  if settle > $worst
    set worst = $&settle
  end
end
echo settle_ns = $worst
.endc
.end
