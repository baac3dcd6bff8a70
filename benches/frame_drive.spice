* Frame drive for the receiver benches

* Frames repeat every frame_period and start 5 ns before transmit. Every
* control input is a 100 ps edge through 1 kohm, and VTH comes through
* 10 kohm. The DC values serve the AC and noise runs (ac_op=1: LNA and
* correlator on); a transient starts from the time-zero values (ac_op=0).
* ngspice takes the last .param of a name without a warning, so a deck sets
* another frame_period after this file; the decks that set none get 50 ns.
.param frame_period=50n edge=100p int_dc=0 ac_op=0

ven_rx en_rx_src VSS dc {ac_op*vdd} pulse(0 {vdd} {tx0-5n} {edge} {edge} {17n-edge} {frame_period})
ven_lna en_lna_src VSS dc {ac_op*vdd} pulse(0 {vdd} {tx0+2n} {edge} {edge} {7.5n-edge} {frame_period})
vint int_src VSS dc {int_dc*vdd} pulse(0 {vdd} {tx0+3n} {edge} {edge} {6n-edge} {frame_period})
vstb stb_src VSS dc 0 pulse(0 {vdd} {tx0+9n} {edge} {edge} {10n-edge} {frame_period})
* CLK rises 5 ns after transmit, so the logic takes COMP at 15 ns, 5 ns
* after the latch has decided at the slowest corner
vclk clk_src VSS dc 0 pulse(0 {vdd} {tx0+5n} {edge} {edge} {5n-edge} 10n)
vrst rst_n_src VSS dc 0 pwl(0 0 1n 0 {1n+edge} {vdd})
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

* Threshold trim: an ideal bench track-and-hold follows AMP_OUT until the
* latch instant of the first frame, which has no echo and no noise, and VTH
* is that level plus the margin from then on, through 10 kohm. The StrongARM
* latches 1.2 to 2.4 ns after STB, after AMP_OUT has settled from the
* correlator's hold edge, so the trim reads AMP_OUT there, as a trim by the
* comparator itself would.
.param latch_at={tx0+11n}
btrack VSS vth_hold i = 1e-2*(v(xrx.xafe.amp_out) - v(vth_hold))*(1 - u(time - latch_at))
chold vth_hold VSS 1p
bvth vth_src VSS v = v(vth_hold) + margin + v(vth_noise)
rvth vth_src VTH 10k

* Probe for the squarer's noise density across the integrating nodes
isquarer_probe xrx.xafe.corr_p xrx.xafe.corr_n dc 0 ac 0

* RF source: AC drive for the trim search, the noise source, then the echo EMF
vrf_ac rf_ac VSS dc 0 ac 1
rrf rf_emf RFIN 50

* Echo EMF: twice the matched amplitude, 2 ns triangular envelope on 4 GHz.
.param fc=4g
.func echo_at(t_start, amp, phase) {amp*max(0, 1-abs((time-t_start-1n)/1n))*sin(2*pi*fc*(time-t_start)+phase)}

vground VSS 0 dc 0
