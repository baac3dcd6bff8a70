* Recovery: a -20 dBm echo at 5 ns, then a -40 dBm echo at 5 ns
.param tx0=5n a40=6.32m a20=63.2m
vsupply VDD VSS dc {vdd}
vpd pd_src VSS dc 0
becho rf_emf rf_echo v = echo_at(tx0+5n, a20, 0) + echo_at(tx0+50n+5n, a40, 0)
* seeded noise estimates at RFIN, VTH and across the integrating nodes
vrf_noise rf_echo rf_ac dc 0 trrandom(2 {noise_step} 0 {rf_sigma} 0)
vvth_noise vth_noisy VSS dc 0 trrandom(2 {noise_step} 0 {vth_sigma} 0)
isquarer_noise xrx.xafe.corr_p xrx.xafe.corr_n dc 0 ac 0 trrandom(2 {noise_step} 0 {squarer_sigma} 0)
xrx RFIN PD EN_LNA EN_RX INT STB VTH TRIM0 TRIM1 CLK RST_N DET RX_DATA VDD VSS moipul_rx
