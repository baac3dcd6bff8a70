* Correlator integral for echoes at 3, 5 and 7 ns and for no echo
.include spice/inductors.spice
.include spice/rx_core.spice
.include spice/moipul_afe.spice
.include benches/afe_only.spice
.param tx0=5n margin=0.2 trim0_code=0 trim1_code=0
.include benches/frame_drive.spice
.include benches/no_noise.spice

* Frames from tx0, 50 ns apart: threshold frame with no echo, -40 dBm echoes
* at 3, 5 and 7 ns, then a frame with no echo. No noise is injected.
.param a40=6.32m
vsupply VDD VSS dc {vdd}
vpd pd_src VSS dc 0
becho rf_emf rf_echo v = echo_at(tx0+50n+3n, a40, 0) + echo_at(tx0+100n+5n, a40, 0)
+ + echo_at(tx0+150n+7n, a40, 0)
xrx RFIN PD EN_LNA EN_RX INT STB VTH TRIM0 TRIM1 CLK RST_N DET RX_DATA VDD VSS afe_only

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* pick the trim code with the highest 4 GHz gain
alterparam ac_op = 1
alterparam int_dc = 1
reset
op
let supply = v(vdd)
set supply_level = "$&supply"
destroy all
set best_code = -1
set best_gain = 0
foreach code 0 1 2 3
  let level0 = ($code - 2*floor($code/2))*$supply_level
  let level1 = floor($code/2)*$supply_level
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  ac lin 1 4g 4g
  let gain = mag(v(xrx.xafe.tank_p) - v(xrx.xafe.tank_n))/0.5
  if gain gt $best_gain
    set best_gain = "$&gain"
    set best_code = $code
  end
  destroy all
end
if $best_code lt 0
  echo "corr_integral: no trim code gave gain"
  quit 1
end
echo "trim_code = $best_code"
let bit0 = $best_code - 2*floor($best_code/2)
let bit1 = floor($best_code/2)
alterparam trim0_code = $&bit0
alterparam trim1_code = $&bit1
alterparam ac_op = 0
alterparam int_dc = 0
reset

* Without noise the transient has no breakpoints in the window, and at the
* default reltol or with 1 ns steps it steps over the 4 GHz tone, so the
* deck runs as the frames bench's noise-free deck does.
option reltol=2e-4
save v(vdd) v(vth) v(xrx.xafe.amp_out) v(xrx.xafe.corr_p) v(xrx.xafe.corr_n) v(xrx.comp)
let frames = 5
let tstop = frames*50n
tran 10p $&tstop 0 100p
let reached = time[length(time) - 1]
if reached lt tstop - 1p
  echo "corr_integral: run incomplete"
  quit 1
end

* integral from INT's rise to 9 ns, and AMP_OUT over VTH at the latch instant
let corr_diff = v(xrx.xafe.corr_p) - v(xrx.xafe.corr_n)
let over_vth = v(xrx.xafe.amp_out) - v(vth)
let k = 0
while k lt frames
  let tx = 5n + k*50n

  * presets far outside the rails mark a failed measurement
  let start = -1000
  let hold = -1000
  let margin_at_latch = -1000
  let at = tx + 3n
  meas tran start find corr_diff at=$&at
  let at = tx + 9n
  meas tran hold find corr_diff at=$&at
  let at = tx + 11n
  meas tran margin_at_latch find over_vth at=$&at
  if (start lt -999) or (hold lt -999) or (margin_at_latch lt -999)
    echo "corr_integral: frame $&k not measured"
    quit 1
  end
  let integral_mv = 1e3*(hold - start)
  let over_mv = 1e3*margin_at_latch
  echo "frame $&k: integral $&integral_mv mV, AMP_OUT - VTH $&over_mv mV at 11 ns"
  if k eq 1
    echo "integral_3ns_mv = $&integral_mv"
    echo "over_vth_3ns_mv = $&over_mv"
  end
  if k eq 2
    echo "integral_5ns_mv = $&integral_mv"
    echo "over_vth_5ns_mv = $&over_mv"
  end
  if k eq 3
    echo "integral_7ns_mv = $&integral_mv"
    echo "over_vth_7ns_mv = $&over_mv"
  end
  if k eq 4
    let vth_latch = -1000
    meas tran vth_latch find v(vth) at=$&at
    if vth_latch lt -999
      echo "corr_integral: VTH not measured"
      quit 1
    end
    echo "integral_none_mv = $&integral_mv"
    echo "over_vth_none_mv = $&over_mv"
    echo "vth_v = $&vth_latch"
  end
  let k = k + 1
end
wrdata frames.dat corr_diff v(xrx.xafe.amp_out) v(vth) v(xrx.comp)
.endc
.end
