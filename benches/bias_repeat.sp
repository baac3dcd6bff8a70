* Moipul bias repeatability over a frame train
.include spice/inductors.spice
.include spice/rx_core.spice
.include spice/moipul_afe.spice
.include benches/afe_only.spice
.param trim0_code=0 trim1_code=0 margin=0.2
.include benches/frame_drive.spice
.include benches/no_noise.spice

* Four frames from idle: echo, none, -20 dBm at 5 ns, none. The first frame
* starts from the idle operating point, the others from the frame before.
.param tx0=5n a40=6.32m a20=63.2m
vsupply VDD VSS dc {vdd}
vpd pd_src VSS dc 0
becho rf_emf rf_echo v = echo_at(tx0+5n, a40, 0) + echo_at(tx0+100n+5n, a20, 0)
xrx RFIN PD EN_LNA EN_RX INT STB VTH TRIM0 TRIM1 CLK RST_N DET RX_DATA VDD VSS afe_only

.control
set num_threads=1
save v(xrx.xafe.vcm) v(xrx.xafe.vb_lna) v(xrx.xafe.ib_amp) @m.xrx.xafe.xbias.xmo1.msky130_fd_pr__pfet_01v8[id] @m.xrx.xafe.xbias.xmo2.msky130_fd_pr__pfet_01v8[id] @m.xrx.xafe.xbias.xmo3.msky130_fd_pr__pfet_01v8[id] v(xrx.xafe.amp_out)
tran 20p 200n
let reached = time[length(time)-1]
if reached lt 200e-9 - 1e-12
  echo "bias_repeat: run incomplete"
  quit 1
end

* each output at the start of each frame, against the first
let vcm_mv = 0
let vb_lna_mv = 0
let ib_corr_pct = 0
let ib_amp_pct = 0
let vb_ref_pct = 0
let vcm_swing_mv = 0
let tail_gate_mv = 0
let k = 0
while k lt 4
  let at_start = k*50e-9 + 0.1e-9
  let vcm_k = 0
  let vb_k = 0
  let corr_k = 0
  let amp_k = 0
  let ref_k = 0
  let gate_k = 0
  meas tran gate_k find v(xrx.xafe.ib_amp) at=$&at_start
  meas tran vcm_k find v(xrx.xafe.vcm) at=$&at_start
  meas tran vb_k find v(xrx.xafe.vb_lna) at=$&at_start
  meas tran corr_k find @m.xrx.xafe.xbias.xmo1.msky130_fd_pr__pfet_01v8[id] at=$&at_start
  meas tran amp_k find @m.xrx.xafe.xbias.xmo2.msky130_fd_pr__pfet_01v8[id] at=$&at_start
  meas tran ref_k find @m.xrx.xafe.xbias.xmo3.msky130_fd_pr__pfet_01v8[id] at=$&at_start
  if k = 0
    let vcm_0 = vcm_k
    let vb_0 = vb_k
    let corr_0 = corr_k
    let amp_0 = amp_k
    let ref_0 = ref_k
    let gate_0 = gate_k
  end
  let vcm_mv = max(vcm_mv, 1000*abs(vcm_k - vcm_0))
  let vb_lna_mv = max(vb_lna_mv, 1000*abs(vb_k - vb_0))
  let ib_corr_pct = max(ib_corr_pct, 100*abs(corr_k/corr_0 - 1))
  let ib_amp_pct = max(ib_amp_pct, 100*abs(amp_k/amp_0 - 1))
  let tail_gate_mv = max(tail_gate_mv, 1000*abs(gate_k - gate_0))
  let vb_ref_pct = max(vb_ref_pct, 100*abs(ref_k/ref_0 - 1))
  let from = k*50e-9
  let to = from + 50e-9
  let low = 0
  let high = 0
  meas tran low min v(xrx.xafe.vcm) from=$&from to=$&to
  meas tran high max v(xrx.xafe.vcm) from=$&from to=$&to
  let vcm_swing_mv = max(vcm_swing_mv, 1000*max(high - vcm_0, vcm_0 - low))
  echo "bias_repeat: frame $&k vcm $&vcm_k vb_lna $&vb_k"
  let k = k + 1
end
let ib_corr_ua = 1e6*abs(corr_0)
let ib_amp_ua = 1e6*abs(amp_0)
let vb_ref_ua = 1e6*abs(ref_0)
echo "vcm_v = $&vcm_0"
echo "vb_lna_v = $&vb_0"
echo "ib_corr_ua = $&ib_corr_ua"
echo "ib_amp_ua = $&ib_amp_ua"
echo "vb_ref_ua = $&vb_ref_ua"
echo "vcm_step_mv = $&vcm_mv"
echo "vb_lna_step_mv = $&vb_lna_mv"
echo "ib_corr_step_pct = $&ib_corr_pct"
echo "ib_amp_step_pct = $&ib_amp_pct"
echo "vb_ref_step_pct = $&vb_ref_pct"
echo "vcm_swing_mv = $&vcm_swing_mv"
echo "tail_gate_step_mv = $&tail_gate_mv"
.endc
.end
