* moipul_afe: the analog macro

.subckt moipul_afe RFIN PD EN_LNA EN_RX INT STB VTH TRIM0 TRIM1 COMP VDD VSS
xl1 RFIN RF_G VSS ind_l1
xlct TANK_P TANK_N VDD VSS ind_lct
xcore RF_G TANK_P TANK_N CORR_P CORR_N EN_LNA EN_RX INT STB TRIM0 TRIM1 PD VB_LNA IB_CORR VCM VDD VSS rx_core
xamp CORR_P CORR_N AMP_OUT EN_RX IB_AMP VDD VSS amp5t
xcomparator AMP_OUT VTH STB COMP VDD VSS strongarm
xbias PD VB_LNA IB_CORR IB_AMP VCM VDD VSS bias_gen

* wire load estimates between blocks
cw_corr_p CORR_P VSS 2f
cw_corr_n CORR_N VSS 2f
cw_amp_out AMP_OUT VSS 2f
cw_comp COMP VSS 2f
cw_vb_lna VB_LNA VSS 2f
cw_ib_corr IB_CORR VSS 2f
cw_ib_amp IB_AMP VSS 2f
cw_vcm VCM VSS 2f
.ends moipul_afe
