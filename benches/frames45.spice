* Frames45, after the threshold frame: six -45 dBm echoes at 3, 5 and 7 ns, phases 0 and 90 degrees
.param tx0=5n tx1={tx0+50n} noise_on={tx0+45n} a45=3.56m
vsupply VDD VSS dc {vdd}
vpd pd_src VSS dc 0
becho rf_emf rf_echo v = echo_at(tx1+3n, a45, 0) + echo_at(tx1+50n+5n, a45, 0)
+ + echo_at(tx1+100n+7n, a45, 0) + echo_at(tx1+150n+3n, a45, pi/2)
+ + echo_at(tx1+200n+5n, a45, pi/2) + echo_at(tx1+250n+7n, a45, pi/2)
xrx RFIN PD EN_LNA EN_RX INT STB VTH TRIM0 TRIM1 CLK RST_N DET RX_DATA VDD VSS moipul_rx
