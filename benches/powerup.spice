* Powerup: supply ramp with PD high, PD released at 200 ns, frames from 1.2 us
.param tx0=1.205u a40=6.32m
vsupply VDD VSS dc {vdd} pwl(0 0 100n {vdd})
vpd pd_src VSS dc 0 pwl(0 0 100n {vdd} 200n {vdd} {200n+edge} 0)
becho rf_emf rf_echo v = echo_at(tx0+5n, a40, 0) + echo_at(tx0+100n+5n, a40, pi/2)
* no noise sources in this bench
vrf_noise rf_echo rf_ac dc 0
vvth_noise vth_noisy VSS dc 0
isquarer_noise xrx.xafe.corr_p xrx.xafe.corr_n dc 0 ac 0
xrx RFIN PD EN_LNA EN_RX INT STB VTH TRIM0 TRIM1 CLK RST_N DET RX_DATA VDD VSS moipul_rx
