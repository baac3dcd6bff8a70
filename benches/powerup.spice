* Powerup: supply ramp with PD high, PD released at 200 ns, frames from 1.2 us
* The threshold frame ends 1 us after PD is released, where the counted frames start.
.param tx0=1.155u tx1={tx0+50n} noise_on=1 a40=6.32m
vsupply VDD VSS dc {vdd} pwl(0 0 100n {vdd})
vpd pd_src VSS dc 0 pwl(0 0 100n {vdd} 200n {vdd} {200n+edge} 0)
becho rf_emf rf_echo v = echo_at(tx1+5n, a40, 0) + echo_at(tx1+100n+5n, a40, pi/2)
xrx RFIN PD EN_LNA EN_RX INT STB VTH TRIM0 TRIM1 CLK RST_N DET RX_DATA VDD VSS moipul_rx
