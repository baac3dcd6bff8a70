* Moipul energy bench
.include spice/inductors.spice
.include spice/rx_core.spice
.include spice/moipul_afe.spice
.include benches/afe_only.spice
.param trim0_code=0 trim1_code=0 margin=0.2
.include benches/frame_drive.spice
.include benches/no_noise.spice

* One frame with a -40 dBm echo at 5 ns
.param tx0=5n a40=6.32m
vsupply VDD VSS dc {vdd}
vpd pd_src VSS dc 0
becho rf_emf rf_echo v = echo_at(tx0+5n, a40, 0)
xrx RFIN PD EN_LNA EN_RX INT STB VTH TRIM0 TRIM1 CLK RST_N DET RX_DATA VDD VSS afe_only

.control
set num_threads=1

* pick the trim code with the highest 4 GHz gain
set best_code = -1
set best_gain = 0
foreach code 0 1 2 3
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2)
  alterparam trim0_code = $&bit0
  alterparam trim1_code = $&bit1
  alterparam ac_op = 1
  reset
  ac lin 1 4g 4g
  let gain = mag(v(xrx.xafe.tank_p) - v(xrx.xafe.tank_n))/0.5
  if gain gt $best_gain
    set best_gain = "$&gain"
    set best_code = $code
  end
  destroy all
end
if $best_code lt 0
  echo "energy: no trim code gave gain"
  quit 1
end
let bit0 = $best_code - 2*floor($best_code/2)
let bit1 = floor($best_code/2)
alterparam trim0_code = $&bit0
alterparam trim1_code = $&bit1
alterparam ac_op = 0
reset

* one frame, then idle current at its end times the rest of the period
save v(vdd) i(vsupply)
tran 10p 50n
let reached = time[length(time)-1]
if reached lt 50e-9 - 1e-12
  echo "energy: run incomplete"
  quit 1
end
let supply_power = -v(vdd)*i(vsupply)
* preset to failing values: 1 J for the frame, 1 W idle
let frame_energy = 1
let idle_power = 1
meas tran frame_energy integ supply_power from=0 to=50e-9
meas tran idle_power avg supply_power from=45e-9 to=50e-9
let idle_ua = 1e6*idle_power/v(vdd)[0]
let frame_pj = 1e12*frame_energy
let pj_per_pulse = 1e12*(frame_energy + idle_power*(1e-6 - 50e-9))
echo "trim_code = $best_code"
echo "frame_pj = $&frame_pj"
echo "idle_ua = $&idle_ua"
echo "pj_per_pulse = $&pj_per_pulse"
.endc
.end
