* strongarm kickback trip point
.param vth=0.9 strobe=1 vcm={vdd/2} hold=50f leak=1meg

* supplies and bias
VDD VDD 0 {vdd}
VSS VSS 0 0
VPD PD 0 0
XBIAS PD VB_LNA IB_CORR IB_AMP VCM VDD VSS bias_gen
XCORRLOAD IB_CORR IB_CORR VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* correlator nodes, each held on 50 fF
VCORRP SRC_P 0 {vcm} ac 0.5
VCORRN SRC_N 0 {vcm} ac -0.5
CCORRP SRC_P CORR_P {hold}
CCORRN SRC_N CORR_N {hold}
RCORRP SRC_P CORR_P {leak}
RCORRN SRC_N CORR_N {leak}

* controls through 1 kohm
* EN_RX is high from the operating point on, as it is after -5 ns in a frame.
VEN EN_SRC 0 {vdd}
REN EN_SRC EN_RX 1k
VSTB STB_SRC 0 PWL(0 0 14n 0 14.1n {strobe*vdd})
RSTB STB_SRC STB 1k

* threshold through 10 kohm
VVTH VTH_SRC 0 {vth}
RVTH VTH_SRC VTH 10k

XAMP CORR_P CORR_N AMP_OUT EN_RX IB_AMP VDD VSS amp5t
XCMP AMP_OUT VTH STB COMP VDD VSS strongarm
CCOMP COMP 0 5f

.control
set num_threads=1
set fail = 0

* amplifier gain and bandwidth, inputs driven directly
alterparam leak=1m
reset
ac dec 50 1e6 2e10
set gain_db = -1
set bw_ghz = -1
let g0 = vdb(amp_out)[0]
if length(g0) gt 0
  set gain_db = "$&g0"
  let target = g0 - 3
  meas ac bw_hz when vdb(amp_out)=target fall=1
  if length(bw_hz) gt 0
    let bw = bw_hz/1e9
    set bw_ghz = "$&bw"
  end
end
echo gain_db = $gain_db
echo bw_ghz = $bw_ghz
destroy all

* static level with the strobe held low, read where it would rise
alterparam leak=1meg
alterparam strobe=0
reset
tran 5p 16n
let level = 0
meas tran level find v(amp_out) at=14.1n
let finished = time[length(time) - 1] ge 15.99n
if finished = 0
  echo static run stopped early
  set fail = 1
end
if level = 0
  echo static level missing
  set fail = 1
end
set static = "$&level"
echo static level $static V
destroy all

* bisection of VTH around the static level
* COMP is read 3.4 ns after the strobe starts to rise, past the latch at
* every corner.
set low = "-0.1"
set high = "0.1"
alterparam strobe=1
repeat 14
  let mid = ($low + $high)/2 + $static
  set try = "$&mid"
  alterparam vth = $try
  reset
  tran 5p 18.5n
  let decision = -1
  meas tran decision find v(comp) at=17.4n
  let supply = 0
  meas tran supply find v(vdd) at=17.4n
  let finished = time[length(time) - 1] ge 18.49n
  if finished = 0
    echo run at vth $try stopped early
    set fail = 1
    break
  end
  if decision lt -0.5
    echo decision missing at vth $try
    set fail = 1
    break
  end
  let offset = mid - $static
  if decision gt supply/2
    set low = "$&offset"
  else
    set high = "$&offset"
  end
  echo step vth $try comp $&decision
  destroy all
end
let trip = ($low + $high)/2
set trip_v = "$&trip"

* decision time and hold with 5 mV of overdrive
let over = $static + $trip_v - 0.005
set try = "$&over"
alterparam vth = $try
reset
tran 5p 24n
let supply = 0
meas tran supply find v(vdd) at=14n
let half = supply/2
let t_strobe = 0
let t_comp = 0
let late = -1
let read = 0
meas tran t_strobe when v(stb)=half rise=1
meas tran t_comp when v(comp)=half rise=1
meas tran late find v(comp) at=23.9n
meas tran read find v(amp_out) at=14.1n
set delay_ns = 100
if t_comp gt 0
  if t_strobe gt 0
    let delay = (t_comp - t_strobe)*1e9
    set delay_ns = "$&delay"
  end
end
if late lt half
  echo COMP not held until the strobe falls
  set delay_ns = 100
end
echo delay_ns = $delay_ns
set read_shift_mv = 1000
if read gt 0
  let shift = (read - $static)*1000
  set read_shift_mv = "$&shift"
end
echo read_shift_mv = $read_shift_mv

* report, failing when the trip point sits on a search bound
let kick = $trip_v*1000
let static_mv = $static*1000
let edge = abs(kick) gt 99
if edge
  set fail = 1
end
echo static_mv = $&static_mv
if $fail = 0
  echo kickback_mv = $&kick
else
  echo kickback_mv = 1000
end
.endc
.end
