* Moipul power-down leakage bench
.include spice/inductors.spice
.include spice/rx_core.spice
.include spice/moipul_afe.spice
.include benches/afe_only.spice

* PD high, every enable low, every other input held: no source switches, so
* the transient steps only as the leakage settles
vground VSS 0 dc 0
vsupply VDD VSS dc {vdd}
vpd PD VSS dc {vdd}
vvth VTH VSS dc {vdd/2}
vtrim0 TRIM0 VSS dc 0
vtrim1 TRIM1 VSS dc 0
vclk CLK VSS dc 0
vrst RST_N VSS dc 0
rrf RFIN VSS 50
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
