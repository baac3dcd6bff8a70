* LNA gain and input match at the four trim codes
.include spice/inductors.spice
.include spice/rx_core.spice
.include spice/moipul_afe.spice
.include benches/afe_only.spice
.param tx0=5n margin=0.2 trim0_code=0 trim1_code=0
.include benches/frame_drive.spice
.include benches/no_noise.spice

* The AC source's EMF of 1 gives a matched input of 0.5.
vsupply VDD VSS dc {vdd}
vpd pd_src VSS dc 0
becho rf_emf rf_echo v = 0
xrx RFIN PD EN_LNA EN_RX INT STB VTH TRIM0 TRIM1 CLK RST_N DET RX_DATA VDD VSS afe_only

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* LNA and correlator on, INT high so that the correlator's reset is open
alterparam ac_op = 1
alterparam int_dc = 1
reset
op
let supply = v(vdd)
set supply_level = "$&supply"
destroy all

* sweep every trim code, the inputs altered in place
set best_code = -1
set best_gain = -1000
foreach code 0 1 2 3
  let level0 = ($code - 2*floor($code/2))*$supply_level
  let level1 = floor($code/2)*$supply_level
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  ac lin 601 1g 7g
  let gain_db = db((v(xrx.xafe.tank_p) - v(xrx.xafe.tank_n))/0.5)
  let zin = v(rfin)/((v(rf_emf) - v(rfin))/50)
  let s11_db = db((zin - 50)/(zin + 50))
  let g4 = -1000
  let fpeak = 0
  meas ac g4 find gain_db at=4g
  meas ac fpeak max_at gain_db
  let peak_ghz = fpeak/1e9
  echo "gain_4g_db_code$code = $&g4"
  echo "peak_ghz_code$code = $&peak_ghz"
  wrdata gain_code{$code}.dat gain_db s11_db
  if g4 gt $best_gain
    set best_gain = "$&g4"
    set best_code = $code
  end
  destroy all
end
if $best_code lt 0
  echo "lna_gain: no trim code gave gain"
  quit 1
end
echo "trim_code = $best_code"
echo "gain_4g_db = $best_gain"
.endc
.end
