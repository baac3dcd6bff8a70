* Receiver with its supply split by block

* A copy of moipul_afe with a zero-volt source in each block's supply. The
* tank coil's centre tap carries the LNA's signal current, and rx_core's own
* supply pin the correlator and the LNA's cascode drivers.
.subckt moipul_afe_split RFIN PD EN_LNA EN_RX INT STB VTH TRIM0 TRIM1 COMP VDD VSS
vsense_lna VDD VDD_LNA dc 0
vsense_core VDD VDD_CORE dc 0
vsense_amp VDD VDD_AMP dc 0
vsense_comparator VDD VDD_COMPARATOR dc 0
vsense_bias VDD VDD_BIAS dc 0
xl1 RFIN RF_G VSS ind_l1
xlct TANK_P TANK_N VDD_LNA VSS ind_lct
xcore RF_G TANK_P TANK_N CORR_P CORR_N EN_LNA EN_RX INT STB TRIM0 TRIM1 PD VB_LNA IB_CORR VCM VDD_CORE VSS rx_core
xamp CORR_P CORR_N AMP_OUT EN_RX IB_AMP VDD_AMP VSS amp5t
xcomparator AMP_OUT VTH STB COMP VDD_COMPARATOR VSS strongarm
xbias PD VB_LNA IB_CORR IB_AMP VCM VDD_BIAS VSS bias_gen

* wire load estimates between blocks
cw_corr_p CORR_P VSS 2f
cw_corr_n CORR_N VSS 2f
cw_amp_out AMP_OUT VSS 2f
cw_comp COMP VSS 2f
cw_vb_lna VB_LNA VSS 2f
cw_ib_corr IB_CORR VSS 2f
cw_ib_amp IB_AMP VSS 2f
cw_vcm VCM VSS 2f
.ends moipul_afe_split

* The split macro under the name and ports of afe_only
.subckt afe_split RFIN PD EN_LNA EN_RX INT STB VTH TRIM0 TRIM1 CLK RST_N DET RX_DATA VDD VSS
xafe RFIN PD EN_LNA EN_RX INT STB VTH TRIM0 TRIM1 COMP VDD VSS moipul_afe_split
rdet DET VSS 1meg
rrx_data RX_DATA VSS 1meg
.ends afe_split
