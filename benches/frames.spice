* Frames after the threshold frame: none, e3, -20 dBm at 0, e5, -20 dBm at 10, e7, e3, e5, e7
.param tx0=5n tx1={tx0+50n} noise_on={tx0+45n} a40=6.32m a20=63.2m
vsupply VDD VSS dc {vdd}
vpd pd_src VSS dc 0
becho rf_emf rf_echo v = echo_at(tx1+50n+3n, a40, 0) + echo_at(tx1+100n, a20, 0)
+ + echo_at(tx1+150n+5n, a40, 0) + echo_at(tx1+200n+10n, a20, 0)
+ + echo_at(tx1+250n+7n, a40, 0) + echo_at(tx1+300n+3n, a40, pi/2)
+ + echo_at(tx1+350n+5n, a40, pi/2) + echo_at(tx1+400n+7n, a40, pi/2)
xrx RFIN PD EN_LNA EN_RX INT STB VTH TRIM0 TRIM1 CLK RST_N DET RX_DATA VDD VSS moipul_rx
