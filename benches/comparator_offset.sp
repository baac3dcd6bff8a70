* strongarm input offset
.param vin={vdd-0.86} vth={vdd-0.86} strobe=1

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* both inputs through 10 kohm, AMP_OUT with a bench copy of the 1 pF on VTH
* Equal source impedances keep the turn-on kick out of the offset; the
* kickback bench holds that error with the real amp5t.
VIN AMP_SRC 0 {vin}
RIN AMP_SRC AMP_OUT 10k
CIN AMP_OUT 0 1p
VVTH VTH_SRC 0 {vth}
RVTH VTH_SRC VTH 10k

* strobe through 1 kohm
VSTB STB_SRC 0 PWL(0 0 2n 0 2.1n {strobe*vdd})
RSTB STB_SRC STB 1k

XCMP AMP_OUT VTH STB COMP VDD VSS strongarm
CCOMP COMP 0 5f

.control
set num_threads=1
set fail = 0
save v(comp) v(stb) v(vdd) v(amp_out)

* input level and supply with the strobe held low
alterparam strobe=0
reset
tran 5p 1n
let level = 0
let supply = 0
meas tran level find v(amp_out) at=0.5n
meas tran supply find v(vdd) at=0.5n
if level = 0
  echo input level missing
  set fail = 1
end
set level_v = "$&level"
set half_v = "$&supply/2"
destroy all
alterparam strobe=1

* bisection of VTH around AMP_OUT, COMP read 4 ns after the strobe
set low = "-0.05"
set high = "0.05"
repeat 14
  let mid = ($low + $high)/2 + $level_v
  set try = "$&mid"
  alterparam vth = $try
  reset
  tran 5p 6.5n
  let decision = -1
  meas tran decision find v(comp) at=6n
  let finished = time[length(time) - 1] ge 6.49n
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
  let offset = mid - $level_v
  if decision gt $half_v
    set low = "$&offset"
  else
    set high = "$&offset"
  end
  destroy all
end
let trip = ($low + $high)/2
set trip_v = "$&trip"
echo trip point $trip_v V from AMP_OUT

* decision time with 2 mV of overdrive either way
foreach side 1 -1
  let over = $level_v + $trip_v - $side*0.002
  set try = "$&over"
  alterparam vth = $try
  reset
  tran 5p 7n
  let half = $half_v
  let late = -1
  meas tran late find v(comp) at=6.9n
  if $side gt 0
    let t_strobe = 0
    let t_comp = 0
    meas tran t_strobe when v(stb)=half rise=1
    meas tran t_comp when v(comp)=half rise=1
    set delay_ns = 100
    if late gt half
      if t_comp gt t_strobe
        let delay = (t_comp - t_strobe)*1e9
        set delay_ns = "$&delay"
      end
    end
  else
    if late gt half
      echo COMP high with the input 2 mV under the trip point
      set fail = 1
    end
  end
  destroy all
end

* report, failing when the trip point sits on a search bound
let offset_mv = $trip_v*1000
let edge = abs(offset_mv) gt 49
if edge
  set fail = 1
end
if $fail = 0
  echo offset_mv = $&offset_mv
  echo delay_2mv_ns = $delay_ns
else
  echo offset_mv = 1000
  echo delay_2mv_ns = 100
end
.endc
.end
