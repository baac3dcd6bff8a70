* Quick, after the threshold frame: one -40 dBm echo at 5 ns, then no input
.param tx0=5n tx1={tx0+50n} noise_on={tx0+45n} a40=6.32m
vsupply VDD VSS dc {vdd}
vpd pd_src VSS dc 0
becho rf_emf rf_echo v = echo_at(tx1+5n, a40, 0)
xrx RFIN PD EN_LNA EN_RX INT STB VTH TRIM0 TRIM1 CLK RST_N DET RX_DATA VDD VSS moipul_rx
