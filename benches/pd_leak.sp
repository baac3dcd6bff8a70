* Moipul power-down leakage bench
.include spice/inductors.spice
.include spice/rx_core.spice
.include spice/moipul_afe.spice
.include benches/afe_only.spice
.param trim0_code=0 trim1_code=0 margin=0.2
.param tx0=5n
.include benches/frame_drive.spice
.include benches/no_noise.spice

* PD high, every enable low
vsupply VDD VSS dc {vdd}
vpd pd_src VSS dc {vdd}
becho rf_emf rf_echo v = 0
xrx RFIN PD VSS VSS VSS VSS VTH TRIM0 TRIM1 CLK RST_N DET RX_DATA VDD VSS afe_only

.control
set num_threads=1
save v(vdd) i(vsupply)
tran 10n 2u
let reached = time[length(time)-1]
if reached lt 2e-6 - 1e-12
  echo "pd_leak: run incomplete"
  quit 1
end
let supply_current = -i(vsupply)
* preset to a failing value of 1 A
let idd = 1
meas tran idd avg supply_current from=1.5e-6 to=2e-6
let idd_ua = 1e6*idd
echo "idd_ua = $&idd_ua"
.endc
.end
