* Correlator auto-zero, integration and repeatability

* The correlator alone, from its schematic: the drawn rx_core holds it flat.
.include build/xschem/correlator.spice

* tank peaks (differential, V): the -40 dBm range, and a strong echo
.param tank_low=0.04 tank_strong=1.0
* start error forced on the integrating nodes at the start of the auto-zero
.param step=0.2

* supplies and bias
VDD VDD 0 {vdd}
VSS VSS 0 0
* VCM through 1 kohm, as the wake bench drives it; bias_gen's buffer is not in this bench
VVCM VCM_SRC 0 {vdd/2}
RVCM VCM_SRC VCM 1k
IBIAS VDD IB_CORR 10u

* frames of 50 ns, transmit at 5 ns of each:
*  0 no echo          5 both nodes up     10 reset probe
*  1 echo at 3 ns     6 both nodes down   11 strong echo at 5 ns
*  2 echo at 5 ns     7 apart, P up       12 to 14 no echo
*  3 echo at 7 ns     8 apart, N up
*  4 no echo          9 capacitance probe

* tank: 4 GHz tone, 2 ns triangular envelopes, DC level VDD
VENV_LOW ENV_LOW 0 PWL(0 0 58n 0 59n 1 60n 0 110n 0 111n 1 112n 0 162n 0 163n 1 164n 0)
VENV_STRONG ENV_STRONG 0 PWL(0 0 560n 0 561n 1 562n 0)
BTANKP TANK_SRC_P 0 V={vdd} + 0.5*(tank_low*V(ENV_LOW) + tank_strong*V(ENV_STRONG))*sin(2*3.14159265*4e9*time)
BTANKN TANK_SRC_N 0 V={vdd} - 0.5*(tank_low*V(ENV_LOW) + tank_strong*V(ENV_STRONG))*sin(2*3.14159265*4e9*time)
RTANKP TANK_SRC_P TANK_P 100
RTANKN TANK_SRC_N TANK_N 100

* controls through 1 kohm with 100 ps edges
VEN_RX EN_RX_SRC 0 PULSE(0 {vdd} 0 100p 100p 16.9n 50n)
VEN_LNA EN_LNA_SRC 0 PULSE(0 {vdd} 6.95n 100p 100p 7.4n 50n)
VINT INT_SRC 0 PULSE(0 {vdd} 7.95n 100p 100p 5.9n 50n)
VSTB STB_SRC 0 PULSE(0 {vdd} 13.95n 100p 100p 9.9n 50n)
REN_RX EN_RX_SRC EN_RX 1k
REN_LNA EN_LNA_SRC EN_LNA 1k
RINT INT_SRC INT 1k
RSTB STB_SRC STB 1k

* start errors: each node held 0.2 V off VCM from 0.3 to 1.3 ns after EN_RX
* rises, both up (frame 5), both down (6), apart (7) and apart the other way (8)
VFORCE_P FORCE_P 0 PWL(0 {vdd/2+step} 300n {vdd/2+step} 300.01n {vdd/2-step} 350n {vdd/2-step} 350.01n {vdd/2+step} 400n {vdd/2+step} 400.01n {vdd/2-step})
VFORCE_N FORCE_N 0 PWL(0 {vdd/2+step} 300n {vdd/2+step} 300.01n {vdd/2-step} 400n {vdd/2-step} 400.01n {vdd/2+step})
VFORCE_ON FORCE_ON 0 PWL(0 0 250.3n 0 250.31n 1 251.3n 1 251.31n 0 300.3n 0 300.31n 1 301.3n 1 301.31n 0 350.3n 0 350.31n 1 351.3n 1 351.31n 0 400.3n 0 400.31n 1 401.3n 1 401.31n 0)
SFORCE_P CORR_P FORCE_P FORCE_ON 0 force
SFORCE_N CORR_N FORCE_N FORCE_ON 0 force
.model force sw vt=0.5 vh=0.1 ron=10 roff=1e13

* probes: 1 uA apart while integrating in frame 9 (capacitance), and 150 uA
* apart for 0.1 ns while the reset is closed in frame 10 (reset settling)
IPROBE_P 0 CORR_P PWL(0 0 459n 0 459.01n 1u 460n 1u 460.01n 0 507.45n 0 507.46n 150u 507.55n 150u 507.56n 0)
IPROBE_N 0 CORR_N PWL(0 0 459n 0 459.01n -1u 460n -1u 460.01n 0 507.45n 0 507.46n -150u 507.55n -150u 507.56n 0)

* amp5t input pair
CAMP_P CORR_P 0 15f
CAMP_N CORR_N 0 15f

XCORR TANK_P TANK_N CORR_P CORR_N EN_RX EN_LNA INT STB IB_CORR VCM VDD VSS correlator

.save V(CORR_P) V(CORR_N)

.control
set num_threads=1
option klu
echo corr_az: fifteen frames of 50 ns, transient to 750 ns
tran 25p 750n 0 25p
let corr_diff = v(corr_p) - v(corr_n)
let corr_cm = (v(corr_p) + v(corr_n))/2

echo corr_az: measuring
* every figure starts failing; a measurement that does not run leaves it so
let fail = -999
let t_end = 0
let t_end = time[length(time)-1]
if t_end lt 749.9e-9
  echo transient stopped early at $&t_end
end

* differential and common mode at 3.5, 5.5, 9.0 and 9.3 ns of each frame
let frames = 15
let d35 = unitvec(frames)*fail
let d55 = unitvec(frames)*fail
let d9 = unitvec(frames)*fail
let d93 = unitvec(frames)*fail
let c35 = unitvec(frames)*fail
let c9 = unitvec(frames)*fail
let c93 = unitvec(frames)*fail
let k = 0
while k lt frames
  let t35 = 50e-9*k + 8.5e-9
  let t55 = 50e-9*k + 10.5e-9
  let t9 = 50e-9*k + 14e-9
  let t93 = 50e-9*k + 14.3e-9
  let value = fail
  meas tran value find corr_diff at=$&t35
  let d35[k] = value
  let value = fail
  meas tran value find corr_diff at=$&t55
  let d55[k] = value
  let value = fail
  meas tran value find corr_diff at=$&t9
  let d9[k] = value
  let value = fail
  meas tran value find corr_diff at=$&t93
  let d93[k] = value
  let value = fail
  meas tran value find corr_cm at=$&t35
  let c35[k] = value
  let value = fail
  meas tran value find corr_cm at=$&t9
  let c9[k] = value
  let value = fail
  meas tran value find corr_cm at=$&t93
  let c93[k] = value
  let k = k + 1
end
echo corr_az: frame figures measured

* capacitance probe in frame 9 against the drift of frame 0
let q_0 = fail
let q_1 = fail
let r_0 = fail
let r_1 = fail
meas tran q_0 find corr_diff at=458.9n
meas tran q_1 find corr_diff at=460.1n
meas tran r_0 find corr_diff at=8.9n
meas tran r_1 find corr_diff at=10.1n

* reset settling: what is left 0.4 ns after the 150 uA probe of frame 10
let z_0 = fail
meas tran z_0 find corr_diff at=507.95n

let ok = 1
if t_end lt 749.9e-9
  let ok = 0
end
if (vecmin(d35) eq fail) or (vecmin(d55) eq fail) or (vecmin(d9) eq fail) or (vecmin(d93) eq fail)
  echo measurement of the differential integral failed
  let ok = 0
end
if (vecmin(c35) eq fail) or (vecmin(c9) eq fail) or (vecmin(c93) eq fail)
  echo measurement of the common mode failed
  let ok = 0
end
foreach v q_0 q_1 r_0 r_1 z_0
  if $v eq fail
    echo measurement $v failed
    let ok = 0
  end
end

* figures, failing unless every measurement ran
let node_cap_ff = -1
let integral_3ns_mv = -999
let integral_5ns_mv = -999
let integral_7ns_mv = -999
let integral_strong_mv = -999
let noecho_mv = 999
let noecho_after_strong_mv = 999
let noecho_spread_mv = 999
let noecho_cm_spread_mv = 999
let cm_v = -1
let droop_pct = 999
let hold_mv = 999
let hold_noecho_mv = 999
let tau_ns = -1
let reset_left_mv = 999
let residual_ua = 999
let residual_cm_ua = 999
let residual_up_ua = 999
let residual_down_ua = 999
let residual_up_cm_ua = 999
let residual_down_cm_ua = 999
let residual_diff_up_ua = 999
let residual_diff_down_ua = 999
if ok
  let cap = 2e-6*1e-9/((q_1 - q_0) - (r_1 - r_0))
  let node_cap_ff = cap*1e15
  let integral_3ns_mv = 1000*d9[1]
  let integral_5ns_mv = 1000*d9[2]
  let integral_7ns_mv = 1000*d9[3]
  let integral_strong_mv = 1000*d9[11]
  let noecho_mv = 1000*d9[0]
  let noecho_after_strong_mv = 1000*d9[12]
  * no-echo frames: the first, one after echoes, three after the strong echo
  let quiet = vector(5)
  let quiet[0] = d9[0]
  let quiet[1] = d9[4]
  let quiet[2] = d9[12]
  let quiet[3] = d9[13]
  let quiet[4] = d9[14]
  let noecho_spread_mv = 1000*(vecmax(quiet) - vecmin(quiet))
  let quiet_cm = vector(5)
  let quiet_cm[0] = c9[0]
  let quiet_cm[1] = c9[4]
  let quiet_cm[2] = c9[12]
  let quiet_cm[3] = c9[13]
  let quiet_cm[4] = c9[14]
  let noecho_cm_spread_mv = 1000*(vecmax(quiet_cm) - vecmin(quiet_cm))
  let quiet_hold = vector(5)
  let quiet_hold[0] = abs(d93[0] - d9[0])
  let quiet_hold[1] = abs(d93[4] - d9[4])
  let quiet_hold[2] = abs(d93[12] - d9[12])
  let quiet_hold[3] = abs(d93[13] - d9[13])
  let quiet_hold[4] = abs(d93[14] - d9[14])
  let hold_noecho_mv = 1000*vecmax(quiet_hold)
  let cm_v = c9[2]
  let droop_pct = 100*(d55[1] - d9[1])/d55[1]
  let hold_mv = 1000*(d93[2] - d9[2])
  let echo_55 = d55[1] - (d35[0] + (d9[0] - d35[0])*2/5.5)
  let echo_9 = d9[1] - d9[0]
  if (echo_55 gt echo_9) and (echo_9 gt 0)
    let tau_ns = 3.5/ln(echo_55/echo_9)
  end
  let reset_left_mv = 1000*z_0
  let residual_ua = 1e6*cap*(d9[0] - d35[0])/5.5e-9
  let residual_cm_ua = 1e6*cap*(c9[0] - c35[0])/5.5e-9
  let residual_up_ua = 1e6*cap*(d9[5] - d35[5])/5.5e-9
  let residual_down_ua = 1e6*cap*(d9[6] - d35[6])/5.5e-9
  let residual_up_cm_ua = 1e6*cap*(c9[5] - c35[5])/5.5e-9
  let residual_down_cm_ua = 1e6*cap*(c9[6] - c35[6])/5.5e-9
  let residual_diff_up_ua = 1e6*cap*(d9[7] - d35[7])/5.5e-9
  let residual_diff_down_ua = 1e6*cap*(d9[8] - d35[8])/5.5e-9
end
echo node_cap_ff = $&node_cap_ff
echo integral_3ns_mv = $&integral_3ns_mv
echo integral_5ns_mv = $&integral_5ns_mv
echo integral_7ns_mv = $&integral_7ns_mv
echo integral_strong_mv = $&integral_strong_mv
echo noecho_mv = $&noecho_mv
echo noecho_after_strong_mv = $&noecho_after_strong_mv
echo noecho_spread_mv = $&noecho_spread_mv
echo noecho_cm_spread_mv = $&noecho_cm_spread_mv
echo cm_v = $&cm_v
echo droop_pct = $&droop_pct
echo hold_mv = $&hold_mv
echo hold_noecho_mv = $&hold_noecho_mv
echo tau_ns = $&tau_ns
echo reset_left_mv = $&reset_left_mv
echo residual_ua = $&residual_ua
echo residual_cm_ua = $&residual_cm_ua
echo residual_up_ua = $&residual_up_ua
echo residual_down_ua = $&residual_down_ua
echo residual_up_cm_ua = $&residual_up_cm_ua
echo residual_down_cm_ua = $&residual_down_cm_ua
echo residual_diff_up_ua = $&residual_diff_up_ua
echo residual_diff_down_ua = $&residual_diff_down_ua
.endc
.end
