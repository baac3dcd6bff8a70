* rx_core: LNA and correlator

.subckt rx_core RF_G TANK_P TANK_N CORR_P CORR_N EN_LNA EN_RX INT STB TRIM0 TRIM1 PD VB_LNA IB_CORR VCM VDD VSS
xlna RF_G TANK_P TANK_N EN_LNA TRIM0 TRIM1 VB_LNA PD VDD VSS lna
xcorrelator TANK_P TANK_N CORR_P CORR_N EN_RX EN_LNA INT STB IB_CORR VCM VDD VSS correlator
.ends rx_core
