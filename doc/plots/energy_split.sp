* Energy per pulse by block
.include spice/inductors.spice
.include spice/rx_core.spice
.include doc/plots/afe_split.spice
.param tx0=5n margin=0.2 trim0_code=0 trim1_code=0
.include benches/frame_drive.spice
.include benches/no_noise.spice

* One frame with a -40 dBm echo at 5 ns, as the energy bench runs it
.param a40=6.32m
vsupply VDD VSS dc {vdd}
vpd pd_src VSS dc 0
becho rf_emf rf_echo v = echo_at(tx0+5n, a40, 0)
xrx RFIN PD EN_LNA EN_RX INT STB VTH TRIM0 TRIM1 CLK RST_N DET RX_DATA VDD VSS afe_split

.control
set num_threads=1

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
  echo "energy_split: no trim code gave gain"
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

* one frame; each block's energy in the frame above its idle power, and its
* idle power over the whole 1 us period
save v(vdd) i(vsupply) i(v.xrx.xafe.vsense_lna) i(v.xrx.xafe.vsense_core) i(v.xrx.xafe.vsense_amp)
+ i(v.xrx.xafe.vsense_comparator) i(v.xrx.xafe.vsense_bias)
tran 10p 50n
let reached = time[length(time) - 1]
if reached lt 50n - 1p
  echo "energy_split: run incomplete"
  quit 1
end
let period = 1u
let total_frame = 0
let total_idle = 0
foreach block lna core amp comparator bias
  let power = v(vdd)*i(v.xrx.xafe.vsense_$block)

  * presets far from any real figure mark a failed measurement
  let frame_energy = 1
  let idle_power = 1
  meas tran frame_energy integ power from=0 to=50n
  meas tran idle_power avg power from=45n to=50n
  if (frame_energy gt 0.9) or (idle_power gt 0.9)
    echo "energy_split: $block not measured"
    quit 1
  end
  let active_pj = 1e12*(frame_energy - idle_power*50n)
  let idle_pj = 1e12*idle_power*period
  let idle_ua = 1e6*idle_power/v(vdd)[0]
  echo "{$block}_active_pj = $&active_pj"
  echo "{$block}_idle_pj = $&idle_pj"
  echo "{$block}_idle_ua = $&idle_ua"
  let total_frame = total_frame + frame_energy
  let total_idle = total_idle + idle_power
end

* the blocks' sum against the supply as the energy bench reads it
let supply_power = -v(vdd)*i(vsupply)
let frame_energy = 1
let idle_power = 1
meas tran frame_energy integ supply_power from=0 to=50n
meas tran idle_power avg supply_power from=45n to=50n
if (frame_energy gt 0.9) or (idle_power gt 0.9)
  echo "energy_split: supply not measured"
  quit 1
end
let pj_per_pulse = 1e12*(frame_energy + idle_power*(period - 50n))
let blocks_pj = 1e12*(total_frame + total_idle*(period - 50n))
let unassigned_pj = pj_per_pulse - blocks_pj
let idle_ua = 1e6*idle_power/v(vdd)[0]
let idle_pj = 1e12*idle_power*period
echo "pj_per_pulse = $&pj_per_pulse"
echo "idle_ua = $&idle_ua"
echo "idle_pj = $&idle_pj"
echo "unassigned_pj = $&unassigned_pj"
.endc
.end
