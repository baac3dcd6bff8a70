#!/usr/bin/env tclsh
# Receiver model bench

set bench_folder [file dirname [file normalize [info script]]]
source [file join $bench_folder receiver.tcl]
source [file join $bench_folder .. model extract.tcl]

# Echo of the comparison frame: -40 dBm at 5 ns, carrier phase 0
set echo_emf 6.32e-3
set echo_delay 5
set window_seconds 6e-9

# Tone deck times (ns): EN_LNA rises at 0.3 ns, the small tone runs from 0
# to 3 ns, none runs to 5 ns and the large one from 5 ns; INT falls and STB
# rises at 7.5 ns. Each tone steps at whole carrier periods.
set tone_windows {small {1.5 3.0} baseline {4.0 5.0} large {6.0 7.5}}
set tone_edges {enable 0.3 small_off 3.0 large_on 5.0 hold 7.5 stop 8.5}

# The tone deck loads the integrating nodes with 2 kohm across them, so that
# they stay within millivolts of each other: their leak grows with the
# differential voltage, and at ss_cold the free nodes moved by 0.3 V over a
# window, and the leak in the window without a tone came out four times the
# small-signal one.
set load_ohms 2e3

# Reading of the hold step, after the hold edge of the frame with no input,
# at the latch instant where the frame records read AMP_OUT
set late_ns 11.0

# Reading of the memories' hold nodes, once they hold, in the same frame
set hold_read_ns 6.0

# Deck head: the cells at the corner and the levels above them
proc deck_head {root title} {
    set core ".include $root/spice/rx_core.spice"
    if {[regexp -nocase -line {^\.subckt rx_core\s} [read_file $::env(SIGNOFF_NETLIST)]]} {
        set core "* rx_core comes from the cell netlist"
    }
    return [join [list "* Moipul model bench: $title" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        ".include $root/spice/inductors.spice" \
        $core \
        ".include $root/spice/moipul_afe.spice" \
        ".include $root/benches/afe_only.spice"] \n]
}

# Static drive of the macro: every control through 1 kohm, VTH through
# 10 kohm, RF through 50 ohm; the deck adds the sources named *_src.
proc static_drive {} {
    return {vground VSS 0 dc 0
vsupply VDD VSS dc {vdd}
vpd pd_src VSS dc 0
vtrim0 trim0_src VSS dc {trim0_code*vdd}
vtrim1 trim1_src VSS dc {trim1_code*vdd}
vclk clk_src VSS dc 0
vrst rst_n_src VSS dc 0
vvth vth_src VSS dc {vdd/2}
ren_rx en_rx_src EN_RX 1k
ren_lna en_lna_src EN_LNA 1k
rint int_src INT 1k
rstb stb_src STB 1k
rtrim0 trim0_src TRIM0 1k
rtrim1 trim1_src TRIM1 1k
rpd pd_src PD 1k
rclk clk_src CLK 1k
rrst rst_n_src RST_N 1k
rvth vth_src VTH 10k
rrf rf_src RFIN 50
xrx RFIN PD EN_LNA EN_RX INT STB VTH TRIM0 TRIM1 CLK RST_N DET RX_DATA VDD VSS afe_only}
}

# LNA runs. The trim code is the one with the highest 4 GHz gain, chosen as
# the receiver benches choose it. Every measurement is preset to a failing
# value, because a failed meas keeps the old one.
proc lna_control {supply} {
    return [string map [list @supply@ $supply] {set num_threads=1
set supply_level = "@supply@"

* tank gain from the matched input at each trim code
set best_code = -1
set best_gain = 0
foreach code 0 1 2 3
  let level0 = ($code - 2*floor($code/2))*$supply_level
  let level1 = floor($code/2)*$supply_level
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  ac lin 81 2g 6g
  let gain = mag(v(xrx.xafe.tank_p) - v(xrx.xafe.tank_n))/0.5
  let peak = -1
  let low = -1
  let high = -1
  let at_4g = -1
  meas ac peak max gain
  let half = peak/sqrt(2)
  meas ac low when gain=half rise=1
  meas ac high when gain=half fall=1
  meas ac at_4g find gain at=4g
  echo "result peak_code$code $&peak"
  echo "result low_code$code $&low"
  echo "result high_code$code $&high"
  if at_4g gt $best_gain
    set best_gain = "$&at_4g"
    set best_code = $code
  end
  destroy all
end
echo "result trim_code $best_code"
if $best_code lt 0
  echo "lna: no trim code gave gain"
  quit 1
end}]
}

# Runs of the integrating nodes at the chosen code: their admittance,
# amp5t's response to them and the squarer's noise
proc nodes_control {} {
    return {set num_threads=1

* admittance of the integrating nodes and amp5t's response to them
ac dec 20 1meg 10g
let vd = v(xrx.xafe.corr_p) - v(xrx.xafe.corr_n)
let y = 1/vd
let yr = real(y)
let yi = imag(y)
let a = v(xrx.xafe.amp_out)/vd
let ar = real(a)
let am = mag(a)
let node_g = -1
let node_b = -1
let amp_gain = 0
let amp_bandwidth = -1
meas ac node_g find yr at=1e7
meas ac node_b find yi at=1e8
meas ac amp_gain find ar at=1e6
let amp_half = abs(amp_gain)/sqrt(2)
meas ac amp_bandwidth when am=amp_half fall=1
echo "result node_g $&node_g"
echo "result node_b $&node_b"
echo "result amp_gain $&amp_gain"
echo "result amp_bandwidth $&amp_bandwidth"
destroy all

* squarer output current noise across the nodes, integrating
noise v(xrx.xafe.corr_p, xrx.xafe.corr_n) iprobe lin 1 100meg 100meg
setplot noise1
let squarer_density = inoise_spectrum
echo "result squarer_density $&squarer_density"}
}

# Tone runs: every value preset to a failing one
proc tone_control {} {
    set stop [dict get $::tone_edges stop]
    set hold [dict get $::tone_edges hold]
    set lines [list "set num_threads=1" \
        "save v(xrx.xafe.tank_p) v(xrx.xafe.tank_n) v(xrx.xafe.corr_p) v(xrx.xafe.corr_n) v(vdd)" \
        "option reltol=$::quiet_reltol" \
        "tran 2.5p ${stop}n 0 10p" \
        "let reached = time\[length(time)-1\]" \
        "if reached lt ${stop}n - 1e-12" \
        "  echo \"tones: run incomplete\"" \
        "  quit 1" \
        "end" \
        "let vt = v(xrx.xafe.tank_p) - v(xrx.xafe.tank_n)" \
        "let vd = v(xrx.xafe.corr_p) - v(xrx.xafe.corr_n)"]
    foreach {window span} $::tone_windows {
        lassign $span from to
        foreach name {rms from to mean} {
            lappend lines "let ${window}_$name = -1e3"
        }
        lappend lines "meas tran ${window}_rms rms vt from=${from}n to=${to}n" \
            "meas tran ${window}_from find vd at=${from}n" \
            "meas tran ${window}_to find vd at=${to}n" \
            "meas tran ${window}_mean avg vd from=${from}n to=${to}n" \
            "let ${window}_power = ${window}_rms^2" \
            "echo \"result ${window}_power $&${window}_power\"" \
            "echo \"result ${window}_from $&${window}_from\"" \
            "echo \"result ${window}_to $&${window}_to\"" \
            "echo \"result ${window}_mean $&${window}_mean\""
    }
    lappend lines "* hold: the loaded nodes fall once the squarer is steered off" \
        "let fallen = -1" \
        "let target = large_mean/2" \
        "meas tran fallen when vd=target fall=1 from=${hold}n to=${stop}n" \
        "echo \"result fallen $&fallen\"" \
        "* the tank through the wake-up, for its envelope" \
        "let wake = vt" \
        "wrdata model_wake.txt wake"
    return [join $lines \n]
}

# LNA deck: the tank gain at each trim code; the memories' hold nodes sit at
# VCM through 1 Gohm, as in the receiver benches' search deck
proc lna_deck {root ties supply} {
    return [join [list [deck_head $root "LNA"] \
        ".param trim0_code=0 trim1_code=0" \
        [static_drive] \
        "ven_rx en_rx_src VSS dc {vdd}" \
        "ven_lna en_lna_src VSS dc {vdd}" \
        "* INT high: the reset is open and the nodes integrate" \
        "vint int_src VSS dc {vdd}" \
        "vstb stb_src VSS dc 0" \
        "vrf rf_src VSS dc 0 ac 1" \
        $ties \
        ".control" \
        [lna_control $supply] \
        ".endc" \
        ".end"] \n]
}

# Nodes deck: the memories' hold nodes sit at the voltages that they held
# in the transistor frame, so that the nodes carry the currents of a frame
proc nodes_deck {root ties code} {
    return [join [list [deck_head $root "integrating nodes"] \
        [format ".param trim0_code=%d trim1_code=%d" [expr {$code % 2}] [expr {$code / 2}]] \
        [static_drive] \
        "ven_rx en_rx_src VSS dc {vdd}" \
        "ven_lna en_lna_src VSS dc {vdd}" \
        "vint int_src VSS dc {vdd}" \
        "vstb stb_src VSS dc 0" \
        "vrf rf_src VSS dc 0" \
        "* differential current into CORR_P, out of CORR_N" \
        "iprobe xrx.xafe.corr_n xrx.xafe.corr_p dc 0 ac 1" \
        $ties \
        ".control" \
        [nodes_control] \
        ".endc" \
        ".end"] \n]
}

# Tone deck: wake-up, two tone levels for the squarer, and the hold edge
proc tone_deck {root ties code emf} {
    set small [expr {$emf/2.0}]
    dict with ::tone_edges {}
    return [join [list [deck_head $root "tones"] \
        [format ".param trim0_code=%d trim1_code=%d small=%g large=%g" [expr {$code % 2}] [expr {$code / 2}] $small $emf] \
        [static_drive] \
        "ven_rx en_rx_src VSS dc {vdd}" \
        "ven_lna en_lna_src VSS dc 0 pwl(0 0 ${enable}n 0 [expr {$enable + 0.1}]n {vdd})" \
        "vint int_src VSS dc {vdd} pwl(0 {vdd} ${hold}n {vdd} [expr {$hold + 0.1}]n 0)" \
        "vstb stb_src VSS dc 0 pwl(0 0 ${hold}n 0 [expr {$hold + 0.1}]n {vdd})" \
        "vrf rf_src rf_off dc 0 sin(0 {small} 4g 0)" \
        "vrf_off rf_off rf_large dc 0 sin(0 {-small} 4g ${small_off}n)" \
        "vrf_large rf_large VSS dc 0 sin(0 {large} 4g ${large_on}n)" \
        "rload xrx.xafe.corr_p xrx.xafe.corr_n $::load_ohms" \
        $ties \
        ".control" \
        [tone_control] \
        ".endc" \
        ".end"] \n]
}

# amp5t with its comparator load, fed from bias_gen; the integrating nodes
# come from VCM through their own resistance and capacitance
proc comparator_circuit {} {
    return {.param vdiff=0
vground VSS 0 dc 0
vsupply VDD VSS dc {vdd}
vpd pd_src VSS dc 0
rpd pd_src PD 1k
xbias PD VB_LNA IB_CORR IB_AMP VCM VDD VSS bias_gen
* the correlator's reference load
xcorr_load IB_CORR IB_CORR VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* differential input about VCM
vdiff input VSS dc {vdiff}
bsource_p source_p VSS v = v(VCM) + v(input)/2
bsource_n source_n VSS v = v(VCM) - v(input)/2
rsource_p source_p CORR_P 140k
rsource_n source_n CORR_N 140k
ccorr_p CORR_P VSS 120f
ccorr_n CORR_N VSS 120f
* controls through 1 kohm, VTH through 10 kohm
ven en_src VSS dc {vdd}
ren en_src EN_RX 1k
vstb stb_src VSS dc 0 pwl(0 0 1n 0 1.1n {vdd})
rstb stb_src STB 1k
vvth vth_src VSS dc {vdd/2}
rvth vth_src VTH 10k
xamp CORR_P CORR_N AMP_OUT EN_RX IB_AMP VDD VSS amp5t
xcomparator AMP_OUT VTH STB COMP VDD VSS strongarm
cw_amp_out AMP_OUT VSS 2f
cw_comp COMP VSS 2f}
}

# amp5t's range, then the trip point by bisection of VTH about the static
# AMP_OUT and the decision time with 2 mV of overdrive. COMP is read 1.3 ns
# after the strobe.
proc comparator_control {} {
    return {set num_threads=1
dc vdiff -0.4 0.4 0.1
let amp_high = -1
let amp_low = -1
meas dc amp_high max v(amp_out)
meas dc amp_low min v(amp_out)
echo "result amp_high $&amp_high"
echo "result amp_low $&amp_low"
destroy all

op
let level = v(amp_out)
let half = v(vdd)/2
set level_v = "$&level"
set half_v = "$&half"
destroy all

* VTH is altered in place, so the deck is parsed once
set low = "-0.05"
set high = "0.05"
repeat 12
  let middle = ($low + $high)/2 + $level_v
  alter vvth dc = $&middle
  tran 5p 4.5n
  let reached = time[length(time) - 1]
  if reached lt 4.5n - 1e-12
    echo "comparator: run at vth $&middle incomplete"
    quit 1
  end
  let decision = -1
  meas tran decision find v(comp) at=4.4n
  if decision lt -0.5
    echo "comparator: no decision at vth $&middle"
    quit 1
  end
  let shift = middle - $level_v
  if decision gt $half_v
    set low = "$&shift"
  else
    set high = "$&shift"
  end
  destroy all
end
let trip = ($low + $high)/2
if abs(trip) gt 0.049
  echo "comparator: trip point at the bound of its search"
  quit 1
end
* COMP high when AMP_OUT - VTH exceeds the offset
let offset = -trip
echo "result offset $&offset"

let over = $level_v + trip - 0.002
alter vvth dc = $&over
tran 5p 4.5n
let t_strobe = -1
let t_comp = -1
meas tran t_strobe when v(stb)=$half_v rise=1
meas tran t_comp when v(comp)=$half_v rise=1
let decision_time = -1
if t_comp gt 0
  if t_strobe gt 0
    let decision_time = t_comp - t_strobe
  end
end
echo "result decision_time $&decision_time"}
}

# Comparator deck: amp5t's output range and the StrongARM's trip point and
# decision time, fed by bias_gen
proc comparator_deck {} {
    return [join [list "* Moipul model bench: comparator" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        [comparator_circuit] \
        ".control" \
        [comparator_control] \
        ".endc" \
        ".end"] \n]
}

# Transistor frames: a frame with no input, then the echo frame, without
# noise or logic, measured as the frames bench measures them
proc frame_deck {root code holds} {
    set frames [list [list echo $::echo_delay 0]]
    set options [bench_options quick]
    set tx0 [dict get $options tx0]
    set period [dict get $options frame_period]
    set quiet_file $::env(SIGNOFF_DIR)/noise_free.spice
    write_file $quiet_file [noise_sources $frames $tx0 $period {rf 0 squarer 0 threshold 0} 1]
    set parameters [format "trim0_code=%d trim1_code=%d" [expr {$code % 2}] [expr {$code / 2}]]
    set late [expr {$tx0 + $::late_ns*1e-9}]
    set control [join [list ".control" "option reltol=$::quiet_reltol" [frame_setup $frames $tx0 $period 0] \
        "save [join [lmap node $holds {string cat v( $node )}] " "]" \
        [read_file $root/benches/frame_measure.control] \
        "* the memories' hold nodes through the window of the frame with no input" \
        {*}[hold_readings $holds [expr {$tx0 + $::hold_read_ns*1e-9}]] \
        "* the frame with no input after its hold edge" \
        "let quiet_late = -1e3" \
        "meas tran quiet_late find corr_diff at=$late" \
        "echo \"result quiet_late \$&quiet_late\"" ".endc"] \n]
    return [deck_text $root model $frames $options $parameters $control 0 $quiet_file $::transient_solver]
}

# Readings of the hold nodes, as results hold0, hold1 and so on
proc hold_readings {holds at} {
    set lines {}
    set k 0
    foreach node $holds {
        lappend lines "let hold$k = -1" "meas tran hold$k find v($node) at=$at" "echo \"result hold$k \$&hold$k\""
        incr k
    }
    return $lines
}

# Ties of the hold nodes to given voltages through 1 Gohm
proc hold_sources {holds voltages} {
    set lines {}
    set k 0
    foreach node $holds voltage $voltages {
        lappend lines "rhold$k $node hold_level$k $::hold_ohms" "vhold$k hold_level$k VSS dc $voltage"
        incr k
    }
    return [join $lines \n]
}

proc result_value {results name} {
    set value [dict get $results $name]
    require_numbers $name $value
    return $value
}

proc main {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            model_fail "$name is not set"
        }
    }
    set root [pwd]
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unknown"}]
    set netlist [read_file $::env(SIGNOFF_NETLIST)]
    if {![regexp -nocase -line {^\.subckt rx_core\s} $netlist]} {
        append netlist [read_file $root/build/xschem/correlator.spice]
    }
    set holds [hold_nodes $netlist]
    set parameters [dict create]

    # LNA at each trim code
    if {![info exists ::env(SIGNOFF_VDD)] || ![string is double -strict $::env(SIGNOFF_VDD)]} {
        model_fail "SIGNOFF_VDD is not set"
    }
    set log [run_deck model_lna [lna_deck $root [hold_ties $holds] $::env(SIGNOFF_VDD)]]
    set names {trim_code}
    foreach code {0 1 2 3} {
        lappend names peak_code$code low_code$code high_code$code
    }
    set lna_results [search_results $log $names]
    set code [expr {int([result_value $lna_results trim_code])}]
    if {$code < 0 || $code > 3} {
        model_fail "trim code $code"
    }
    foreach index {0 1 2 3} {
        set lna [lna_resonance [result_value $lna_results peak_code$index] \
            [result_value $lna_results low_code$index] [result_value $lna_results high_code$index]]
        dict set parameters LNA_GAIN_CODE$index [dict get $lna gain]
        dict set parameters LNA_F0_CODE$index [dict get $lna f0]
        dict set parameters LNA_Q_CODE$index [dict get $lna q]
    }

    # transistor frames: a frame with no input, then the echo frame
    set log [run_deck model_frames [frame_deck $root $code $holds]]
    set records [frame_records $log 2]
    set hold_names [lmap node $holds {string cat hold [lsearch -exact $holds $node]}]
    set frame_results [search_results $log [concat quiet_late $hold_names]]
    set held [lmap name $hold_names {result_value $frame_results $name}]
    set ties [hold_sources $holds $held]

    # integrating nodes at the chosen code
    set log [run_deck model_nodes [nodes_deck $root $ties $code]]
    set small [search_results $log {node_g node_b amp_gain amp_bandwidth squarer_density}]
    set nodes [node_parameters [result_value $small node_g] [result_value $small node_b] 1e8]
    set capacitance [dict get $nodes capacitance]
    set tau [dict get $nodes tau]
    dict set parameters CORR_CAPACITANCE $capacitance
    dict set parameters CORR_LEAK_TAU $tau
    set gain [result_value $small amp_gain]
    dict set parameters AMP_GAIN $gain
    dict set parameters AMP_BANDWIDTH [result_value $small amp_bandwidth]
    dict set parameters DECISION_NOISE [decision_noise [result_value $small squarer_density] \
        $capacitance $tau $::window_seconds $gain]

    # tones at the chosen code, on the loaded nodes
    set log [run_deck model_tones [tone_deck $root $ties $code $::echo_emf]]
    set tones [search_results $log {small_power small_from small_to small_mean
        baseline_from baseline_to baseline_mean large_power large_from large_to large_mean fallen}]
    set loaded [expr {$capacitance/$tau + 1.0/$::load_ohms}]
    set currents [dict create]
    foreach window {small baseline large} {
        lassign [dict get $::tone_windows $window] from to
        dict set currents $window [window_current $capacitance $loaded [result_value $tones ${window}_from] \
            [result_value $tones ${window}_to] [expr {($to - $from)*1e-9}] [result_value $tones ${window}_mean]]
    }
    set baseline [dict get $currents baseline]
    set squarer [squarer_fit [result_value $tones small_power] [expr {[dict get $currents small] - $baseline}] \
        [result_value $tones large_power] [expr {[dict get $currents large] - $baseline}]]
    dict set parameters SQUARER_GAIN [dict get $squarer gain]
    dict set parameters SQUARER_SATURATION [dict get $squarer saturation]
    set code_f0 [dict get $parameters LNA_F0_CODE$code]
    set tank_tau [expr {[dict get $parameters LNA_Q_CODE$code]/(acos(-1)*$code_f0)}]
    lassign [read_waveform $::env(SIGNOFF_DIR)/model_wake.txt] times values
    set delay [wake_delay $times $values [expr {[dict get $::tone_edges enable]*1e-9}] \
        [expr {sqrt(2*[result_value $tones small_power])}] $tank_tau]
    if {$delay < 0} {
        puts "model: the tank wakes faster than its own time constant allows; wake delay $delay s taken as 0"
        set delay 0.0
    }
    dict set parameters LNA_WAKE_DELAY $delay
    set hold [hold_delay [result_value $tones fallen] [expr {[dict get $::tone_edges hold]*1e-9}] \
        $capacitance $loaded]
    dict set parameters HOLD_DELAY $hold

    # comparator and amp5t's range
    set log [run_deck model_comparator [comparator_deck]]
    set comparator [search_results $log {amp_high amp_low offset decision_time}]
    dict set parameters AMP_HIGH [result_value $comparator amp_high]
    dict set parameters AMP_LOW [result_value $comparator amp_low]
    dict set parameters COMP_OFFSET [result_value $comparator offset]
    dict set parameters COMP_DECISION_TIME [result_value $comparator decision_time]

    # the frame with no input gives the residual that the reset leaves, the
    # offset current and the hold step
    set late [result_value $frame_results quiet_late]
    set quiet [lindex $records 0]
    set echo [lindex $records 1]
    set offset [offset_current [dict get $quiet start] [dict get $quiet hold] $::window_seconds $tau $capacitance]
    # amp5t's level at the latch instant, after the hold edge
    dict set parameters AMP_LEVEL [amp_level [dict get $quiet amp] $late $gain]
    dict set parameters CORR_START [dict get $quiet start]
    dict set parameters SQUARER_OFFSET $offset
    dict set parameters HOLD_STEP [hold_step [dict get $quiet hold] $late [expr {($::late_ns - 9.0)*1e-9}] \
        $hold $tau $capacitance $offset]
    set transistors [expr {[dict get $echo hold] - [dict get $echo start]}]

    # the model on the same frames
    set parameter_file $::env(SIGNOFF_DIR)/model_parameters.svh
    write_file $parameter_file [parameter_text $parameters $code \
        "Generated by benches/model.tcl at corner $corner (signoff sim signoff/moipul.toml model --corner $corner)"]
    set list_file $::env(SIGNOFF_DIR)/model_frames.txt
    write_file $list_file "frame 0 0 0\nframe $::echo_emf $::echo_delay 0\n"
    set image $::env(SIGNOFF_DIR)/model_frames.vvp
    puts "model: running the model in Icarus"
    if {[catch {exec iverilog -g2012 -o $image [format {-DMOIPUL_MODEL_PARAMETERS="%s"} $parameter_file] \
            $root/model/moipul_model.sv $root/model/moipul_model_tb.sv $root/rtl/moipul_logic.sv} message]} {
        model_fail "Icarus did not compile the model: $message"
    }
    if {[catch {exec vvp -n $image +frames=$list_file +trim=$code} output]} {
        model_fail "the model run failed: $output"
    }
    set modelled [model_frames $output 2]
    set model_frame [lindex $modelled 1]
    set model [expr {[dict get $model_frame hold] - [dict get $model_frame start]}]

    # figures
    set error [agreement_pct $model $transistors]
    puts "trim_code = $code"
    foreach {name scale figure} {
        LNA_GAIN_CODE0 1 lna_gain_code0 LNA_GAIN_CODE1 1 lna_gain_code1
        LNA_GAIN_CODE2 1 lna_gain_code2 LNA_GAIN_CODE3 1 lna_gain_code3
        LNA_F0_CODE0 1e-9 lna_f0_code0_ghz LNA_F0_CODE1 1e-9 lna_f0_code1_ghz
        LNA_F0_CODE2 1e-9 lna_f0_code2_ghz LNA_F0_CODE3 1e-9 lna_f0_code3_ghz
        LNA_Q_CODE0 1 lna_q_code0 LNA_Q_CODE1 1 lna_q_code1 LNA_Q_CODE2 1 lna_q_code2 LNA_Q_CODE3 1 lna_q_code3
        LNA_WAKE_DELAY 1e9 lna_wake_delay_ns SQUARER_GAIN 1e3 squarer_gain_ma_per_v2
        SQUARER_SATURATION 1e3 squarer_saturation_mv SQUARER_OFFSET 1e6 squarer_offset_ua CORR_START 1e3 corr_start_mv
        CORR_CAPACITANCE 1e15 corr_capacitance_ff CORR_LEAK_TAU 1e9 corr_leak_tau_ns
        HOLD_DELAY 1e9 hold_delay_ns HOLD_STEP 1e3 hold_step_mv
        AMP_GAIN 1 amp_gain AMP_BANDWIDTH 1e-9 amp_bandwidth_ghz AMP_LEVEL 1 amp_level_v
        AMP_LOW 1 amp_low_v AMP_HIGH 1 amp_high_v COMP_OFFSET 1e3 comp_offset_mv
        COMP_DECISION_TIME 1e9 comp_decision_ns DECISION_NOISE 1e3 decision_noise_estimate_mv
    } {
        puts [format "%s = %.6g" $figure [expr {$scale*[dict get $parameters $name]}]]
    }
    set figures [list [format "corr_transistor_mv = %.4f" [expr {1e3*$transistors}]] \
        [format "corr_model_mv = %.4f" [expr {1e3*$model}]] \
        [format "corr_error_signed_pct = %.3f" $error] \
        [format "corr_error_pct = %.3f" [expr {abs($error)}]]]
    puts [join $figures \n]
}

if {[info exists argv0] && [file tail $argv0] eq "model.tcl"} {
    if {[catch {main} message]} {
        puts stderr $message
        exit 1
    }
}
