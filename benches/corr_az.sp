* Correlator auto-zero and integration

* The correlator alone, from its schematic: the drawn rx_core holds it flat.
.include build/xschem/correlator.spice

* supplies and bias
VDD VDD 0 {vdd}
VSS VSS 0 0
VVCM VCM 0 {vdd/2}
IBIAS VDD IB_CORR 10u

* tank: 4 GHz tone, 2 ns triangular envelope, 40 mV differential peak, DC level VDD
VENV ENV 0 PWL(0 0 58n 0 59n 1 60n 0 110n 0 111n 1 112n 0 162n 0 163n 1 164n 0)
BTANKP TANK_SRC_P 0 V={vdd} + 0.02*V(ENV)*sin(2*3.14159265*4e9*time)
BTANKN TANK_SRC_N 0 V={vdd} - 0.02*V(ENV)*sin(2*3.14159265*4e9*time)
RTANKP TANK_SRC_P TANK_P 100
RTANKN TANK_SRC_N TANK_N 100

* controls through 1 kohm with 100 ps edges, repeated every 50 ns
VEN_RX EN_RX_SRC 0 PULSE(0 {vdd} 0 100p 100p 16.9n 50n)
VEN_LNA EN_LNA_SRC 0 PULSE(0 {vdd} 6.95n 100p 100p 7.4n 50n)
VINT INT_SRC 0 PULSE(0 {vdd} 7.95n 100p 100p 5.9n 50n)
VSTB STB_SRC 0 PULSE(0 {vdd} 13.95n 100p 100p 9.9n 50n)
REN_RX EN_RX_SRC EN_RX 1k
REN_LNA EN_LNA_SRC EN_LNA 1k
RINT INT_SRC INT 1k
RSTB STB_SRC STB 1k

* kicks at the start of the auto-zero of frames 4 and 5, and the capacitance probe in frame 6
ISTEP_P 0 CORR_P PWL(0 0 200.3n 0 200.4n 12u 201.3n 12u 201.4n 0 250.3n 0 250.4n -12u 251.3n -12u 251.4n 0 309n 0 309.01n 1u 310n 1u 310.01n 0)
ISTEP_N 0 CORR_N PWL(0 0 200.3n 0 200.4n 12u 201.3n 12u 201.4n 0 250.3n 0 250.4n -12u 251.3n -12u 251.4n 0 309n 0 309.01n -1u 310n -1u 310.01n 0)

* amp5t input pair
CAMP_P CORR_P 0 15f
CAMP_N CORR_N 0 15f

XCORR TANK_P TANK_N CORR_P CORR_N EN_RX EN_LNA INT STB IB_CORR VCM VDD VSS correlator

.save V(CORR_P) V(CORR_N)

.control
set num_threads=1
option klu
echo corr_az: seven frames of 50 ns, transient to 350 ns
tran 10p 350n 0 10p
let corr_diff = v(corr_p) - v(corr_n)

echo corr_az: measuring
* every figure starts failing; a measurement that does not run leaves it so
let fail = -999
let t_end = 0
let t_end = time[length(time)-1]
if t_end lt 349.9e-9
  echo transient stopped early at $&t_end
end

let d0_35 = fail
let d0_9 = fail
let c0_35 = fail
let c0_9 = fail
meas tran d0_35 find corr_diff at=8.5n
meas tran d0_9 find corr_diff at=14n
meas tran c0_35 find v(corr_p) at=8.5n
meas tran c0_9 find v(corr_p) at=14n
let n0_35 = fail
let n0_9 = fail
meas tran n0_35 find v(corr_n) at=8.5n
meas tran n0_9 find v(corr_n) at=14n

let d1_55 = fail
let d1_9 = fail
meas tran d1_55 find corr_diff at=60.5n
meas tran d1_9 find corr_diff at=64n
let d2_9 = fail
let d2_93 = fail
let p2_9 = fail
let n2_9 = fail
meas tran d2_9 find corr_diff at=114n
meas tran d2_93 find corr_diff at=114.3n
meas tran p2_9 find v(corr_p) at=114n
meas tran n2_9 find v(corr_n) at=114n
let d3_9 = fail
meas tran d3_9 find corr_diff at=164n

let d4_35 = fail
let d4_9 = fail
let s4_35 = fail
let s4_9 = fail
meas tran d4_35 find corr_diff at=208.5n
meas tran d4_9 find corr_diff at=214n
meas tran s4_35 find v(corr_p) at=208.5n
meas tran s4_9 find v(corr_p) at=214n
let d5_35 = fail
let d5_9 = fail
let s5_35 = fail
let s5_9 = fail
let t4_35 = fail
let t4_9 = fail
let t5_35 = fail
let t5_9 = fail
meas tran t4_35 find v(corr_n) at=208.5n
meas tran t4_9 find v(corr_n) at=214n
meas tran t5_35 find v(corr_n) at=258.5n
meas tran t5_9 find v(corr_n) at=264n
meas tran d5_35 find corr_diff at=258.5n
meas tran d5_9 find corr_diff at=264n
meas tran s5_35 find v(corr_p) at=258.5n
meas tran s5_9 find v(corr_p) at=264n

* node capacitance from the differential probe while integrating, less the no-echo drift
let q_0 = fail
let q_1 = fail
let r_0 = fail
let r_1 = fail
meas tran q_0 find corr_diff at=308.9n
meas tran q_1 find corr_diff at=310.1n
meas tran r_0 find corr_diff at=8.9n
meas tran r_1 find corr_diff at=10.1n

let ok = 1
if t_end lt 349.9e-9
  let ok = 0
end
foreach v d0_35 d0_9 c0_35 c0_9 n0_35 n0_9 d1_55 d1_9 d2_9 d2_93 p2_9 n2_9 d3_9 d4_35 d4_9 s4_35 s4_9 d5_35 d5_9 s5_35 s5_9 t4_35 t4_9 t5_35 t5_9 q_0 q_1 r_0 r_1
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
let noecho_mv = 999
let cm_v = -1
let droop_pct = 999
let hold_mv = 999
let tau_ns = -1
let residual_ua = 999
let residual_cm_ua = 999
let residual_up_ua = 999
let residual_down_ua = 999
let residual_up_cm_ua = 999
let residual_down_cm_ua = 999
if ok
  let cap = 2e-6*1e-9/((q_1 - q_0) - (r_1 - r_0))
  let node_cap_ff = cap*1e15
  let integral_3ns_mv = 1000*d1_9
  let integral_5ns_mv = 1000*d2_9
  let integral_7ns_mv = 1000*d3_9
  let noecho_mv = 1000*d0_9
  let cm_v = (p2_9 + n2_9)/2
  let droop_pct = 100*(d1_55 - d1_9)/d1_55
  let hold_mv = 1000*(d2_93 - d2_9)
  let echo_55 = d1_55 - (d0_35 + (d0_9 - d0_35)*2/5.5)
  let echo_9 = d1_9 - d0_9
  if (echo_55 gt echo_9) and (echo_9 gt 0)
    let tau_ns = 3.5/ln(echo_55/echo_9)
  end
  let residual_ua = 1e6*cap*(d0_9 - d0_35)/5.5e-9
  let residual_cm_ua = 1e6*cap*((c0_9 + n0_9) - (c0_35 + n0_35))/2/5.5e-9
  let residual_up_ua = 1e6*cap*(d4_9 - d4_35)/5.5e-9
  let residual_down_ua = 1e6*cap*(d5_9 - d5_35)/5.5e-9
  let residual_up_cm_ua = 1e6*cap*((s4_9 + t4_9) - (s4_35 + t4_35))/2/5.5e-9
  let residual_down_cm_ua = 1e6*cap*((s5_9 + t5_9) - (s5_35 + t5_35))/2/5.5e-9
end
echo node_cap_ff = $&node_cap_ff
echo integral_3ns_mv = $&integral_3ns_mv
echo integral_5ns_mv = $&integral_5ns_mv
echo integral_7ns_mv = $&integral_7ns_mv
echo noecho_mv = $&noecho_mv
echo cm_v = $&cm_v
echo droop_pct = $&droop_pct
echo hold_mv = $&hold_mv
echo tau_ns = $&tau_ns
echo residual_ua = $&residual_ua
echo residual_cm_ua = $&residual_cm_ua
echo residual_up_ua = $&residual_up_ua
echo residual_down_ua = $&residual_down_ua
echo residual_up_cm_ua = $&residual_up_cm_ua
echo residual_down_cm_ua = $&residual_down_cm_ua
.endc
.end
