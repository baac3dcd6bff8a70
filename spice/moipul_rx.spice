* moipul_rx: analog macro with its logic

.subckt moipul_rx RFIN PD EN_LNA EN_RX INT STB VTH TRIM0 TRIM1 CLK RST_N DET RX_DATA VDD VSS
xafe RFIN PD EN_LNA EN_RX INT STB VTH TRIM0 TRIM1 COMP VDD VSS moipul_afe

* logic through Icarus, delays given explicitly
ato_logic [CLK RST_N STB COMP] [clk_d rst_n_d stb_d comp_d] logic_in
alogic [clk_d rst_n_d stb_d comp_d] [det_d rx_data_d] logic_core
afrom_logic [det_d rx_data_d] [DET RX_DATA] logic_out
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
* ngspice lowercases this line, path included, so the compiled logic is
* loaded by a relative name from the folder where ngspice runs
.model logic_core d_cosim simulation="ivlng" sim_args=["moipul_logic_cosim.vvp"] delay=50p
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.ends moipul_rx
