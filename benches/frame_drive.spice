* Frame drive for the receiver benches

* Frames repeat every 50 ns and start 5 ns before transmit. Every control
* input is a 100 ps edge through 1 kohm, and VTH comes through 10 kohm.
.param frame_period=50n edge=100p int_dc=0

ven_rx en_rx_src VSS dc {vdd} pulse(0 {vdd} {tx0-5n} {edge} {edge} {17n-edge} {frame_period})
ven_lna en_lna_src VSS dc {vdd} pulse(0 {vdd} {tx0+2n} {edge} {edge} {7.5n-edge} {frame_period})
vint int_src VSS dc {int_dc*vdd} pulse(0 {vdd} {tx0+3n} {edge} {edge} {6n-edge} {frame_period})
vstb stb_src VSS dc 0 pulse(0 {vdd} {tx0+9n} {edge} {edge} {10n-edge} {frame_period})
vclk clk_src VSS dc 0 pulse(0 {vdd} {tx0} {edge} {edge} {5n-edge} 10n)
vrst rst_n_src VSS dc {vdd} pwl(0 0 1n 0 {1n+edge} {vdd})
vtrim0 trim0_src VSS dc {trim0_code*vdd}
vtrim1 trim1_src VSS dc {trim1_code*vdd}
ren_rx en_rx_src EN_RX 1k
ren_lna en_lna_src EN_LNA 1k
rint int_src INT 1k
rstb stb_src STB 1k
rclk clk_src CLK 1k
rrst rst_n_src RST_N 1k
rtrim0 trim0_src TRIM0 1k
rtrim1 trim1_src TRIM1 1k
rpd pd_src PD 1k

* threshold, then the bench's noise estimate in vth_noisy
vvth vth_src vth_noisy dc {vth_level}
rvth vth_src VTH 10k

* RF source: AC drive for the trim search, the bench's noise between rf_ac
* and rf_echo, then the echo EMF
vrf_ac rf_ac VSS dc 0 ac 1
rrf rf_emf RFIN 50

* Echo EMF: twice the matched amplitude, 2 ns triangular envelope on 4 GHz.
.param fc=4g
.func echo_at(t_start, amp, phase) {echo_on*amp*max(0, 1-abs((time-t_start-1n)/1n))*sin(2*pi*fc*(time-t_start)+phase)}

vground VSS 0 dc 0
