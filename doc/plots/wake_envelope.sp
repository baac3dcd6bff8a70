* LNA wake-up envelope with a continuous -40 dBm tone
.include spice/inductors.spice
.include spice/rx_core.spice
.include spice/moipul_afe.spice
.include benches/afe_only.spice
.param tx0=5n margin=0.2 trim0_code=0 trim1_code=0 phase=0
.include benches/frame_drive.spice
.include benches/no_noise.spice

* -40 dBm tone, 3.16 mV at a matched input, on from time zero; EN_LNA rises
* 2 ns after transmit, 28 carrier periods in
vsupply VDD VSS dc {vdd}
vpd pd_src VSS dc 0
becho rf_emf rf_echo v = 6.32m*sin(2*pi*fc*time + phase*pi/180)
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
  echo "wake_envelope: no trim code gave gain"
  quit 1
end
let expected = 3.16m*$best_gain
set expected_v = "$&expected"
echo "trim_code = $best_code"
echo "expected envelope $expected_v V from the AC gain"

* the frame's time-zero sources for the transient, at the chosen code
let bit0 = $best_code - 2*floor($best_code/2)
let bit1 = floor($best_code/2)
alterparam trim0_code = $&bit0
alterparam trim1_code = $&bit1
alterparam ac_op = 0
alterparam int_dc = 0

* EN_LNA's edge midpoint, 2.05 ns after transmit
let edge_at = 7.05n
let tstop = edge_at + 5.2n
set worst = 0
foreach phase 0 90 180 270
  alterparam phase = $phase
  reset
  save v(xrx.xafe.tank_p) v(xrx.xafe.tank_n) v(en_lna)
  tran 5p $&tstop 0 5p
  let tend = time[length(time) - 1]
  if tend lt tstop - 1p
    echo "wake_envelope: phase $phase transient stopped at $&tend"
    quit 1
  end
  let vd = v(xrx.xafe.tank_p) - v(xrx.xafe.tank_n)

  * envelope: peak of |vd| over half a carrier period centred on each 10 ps sample
  let vabs = abs(vd)
  let samples = 501
  let envelope = vector(samples)
  let since_ns = vector(samples)*0.01
  let k = 0
  while k lt samples
    let tlo = edge_at + k*10p - 62.5p
    let thi = tlo + 125p
    let peak = -1
    meas tran peak max vabs from=$&tlo to=$&thi
    if peak lt 0
      echo "wake_envelope: envelope sample $&k not measured"
      quit 1
    end
    let envelope[k] = peak
    let k = k + 1
  end

  * last exit from the 1 dB band around the envelope 5 ns after the edge
  let final = envelope[samples - 1]
  let settle = 0
  let k = 0
  while k lt samples
    if (envelope[k] gt final*1.122) or (envelope[k] lt final*0.891)
      let settle = (k + 1)*0.01
    end
    let k = k + 1
  end
  if final lt $expected_v*0.708
    echo "wake_envelope: settled envelope more than 3 dB below the AC gain"
    quit 1
  end
  echo "phase $phase: settled envelope $&final V, settles in $&settle ns"
  echo "settle_ns_{$phase} = $&settle"
  if settle gt $worst
    set worst = "$&settle"
  end

  * waveform and envelope, time in ns from EN_LNA's edge
  let since_edge_ns = (time - edge_at)*1e9
  wrdata tank_{$phase}.dat since_edge_ns vd v(en_lna)
  set tran_plot = $curplot
  setplot new
  let time_ns = {$tran_plot}.since_ns
  let envelope = {$tran_plot}.envelope
  let band_low = 0*envelope + 0.891*{$tran_plot}.final
  let band_high = 0*envelope + 1.122*{$tran_plot}.final
  setscale time_ns
  wrdata envelope_{$phase}.dat envelope band_low band_high
  setplot $tran_plot
  destroy all
end
echo "settle_ns = $worst"
.endc
.end
