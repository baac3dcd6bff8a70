* Receiver without its logic

* The analog macro under the name and ports of moipul_rx, for runs that need
* no logic: the search deck, energy and leakage. DET and RX_DATA stay low.
.subckt afe_only RFIN PD EN_LNA EN_RX INT STB VTH TRIM0 TRIM1 CLK RST_N DET RX_DATA VDD VSS
xafe RFIN PD EN_LNA EN_RX INT STB VTH TRIM0 TRIM1 COMP VDD VSS moipul_afe
rdet DET VSS 1meg
rrx_data RX_DATA VSS 1meg
.ends afe_only
