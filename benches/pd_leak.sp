* Moipul power-down leakage bench
.include spice/inductors.spice
.include spice/rx_core.spice
.include spice/moipul_afe.spice
.include benches/afe_only.spice

* PD high, every enable low, every other input held: no source switches, so
* the transient steps only as the leakage settles
vground VSS 0 dc 0
vsupply VDD VSS dc {vdd}
* inputs through the impedances of the frame drive
vpd pd_src VSS dc {vdd}
rpd pd_src PD 1k
vvth vth_src VSS dc {vdd/2}
rvth vth_src VTH 10k
vtrim0 trim0_src VSS dc 0
rtrim0 trim0_src TRIM0 1k
vtrim1 trim1_src VSS dc 0
rtrim1 trim1_src TRIM1 1k
vclk clk_src VSS dc 0
rclk clk_src CLK 1k
vrst rst_n_src VSS dc 0
rrst rst_n_src RST_N 1k
ven_rx en_rx_src VSS dc 0
ren_rx en_rx_src EN_RX 1k
ven_lna en_lna_src VSS dc 0
ren_lna en_lna_src EN_LNA 1k
vint int_src VSS dc 0
rint int_src INT 1k
vstb stb_src VSS dc 0
rstb stb_src STB 1k
rrf RFIN VSS 50
xrx RFIN PD EN_LNA EN_RX INT STB VTH TRIM0 TRIM1 CLK RST_N DET RX_DATA VDD VSS afe_only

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
