#!/usr/bin/env tclsh
# Receiver runner tests

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/benches/receiver.tcl

source $root/tests/harness.tcl


# Build a frame line as the measuring script prints it
proc frame_line {k det amp vth start mid hold late cm {rise -1}} {
    return "frame $k det $det amp $amp vth $vth start $start mid $mid hold $hold late $late cm $cm rise $rise"
}

puts "tests: search results"
set log "noise\nresult trim_code 2\nresult rf_density 1.6e-9\nresult squarer_density 3e-12\n"
set found [search_results $log {trim_code rf_density squarer_density}]
check "search reads the trim code" {[dict get $found trim_code] == 2}
check "search reads the squarer density" {[near [dict get $found squarer_density] 3e-12 1e-24]}
check "search reads the input density" {[near [dict get $found rf_density] 1.6e-9 1e-21]}
refuses "search without the squarer density fails" "*search gave no squarer_density" {
    search_results "result trim_code 1\nresult rf_density 1e-9\n" {trim_code rf_density squarer_density}
}
refuses "search with an unset value fails" "*search result * is not a number*" {
    search_results "result trim_code 1\nresult rf_density \nresult squarer_density &squarer_density\n" {trim_code rf_density squarer_density}
}

puts "tests: figure lines and logs"
set figures [figure_lines "x\nfigure iref_ua = 2.5\ndet_peak = 1.8 at= 2e-8\nfigure other = 0\n"]
check "figures pass through in order" {$figures eq {{iref_ua = 2.5} {other = 0}}}
refuses "a figure of an unset vector fails" "*garbled figure line*" {figure_lines "figure iref_ua = &iref_ua\n"}
check "a clean log passes" {[catch {check_log run "No. of Data Rows : 12\ndet_peak = 1.8 at= 2e-8\n"}] == 0}
refuses "a failed meas fails the run" "*run: *failed!" {
    check_log run " meas tran amp_latch find v(xrx.xafe.amp_out) at=1.4e-08 failed!\n"
}
refuses "an ngspice error fails the run" "*run: Error: measure*" {
    check_log run "Error: measure  amp_latch  find(AT) : out of interval\n"
}
refuses "a lost operating point fails the run" "*operating point not found*" {
    check_log search "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nNote: Transient op started\n"
}
check "a gmin step that gives way to another passes" {
    [catch {check_log search "Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n"}] == 0
}

puts "tests: memory hold nodes"
set flat "X1 CORR_P xcorrelator_xmemory_p_mg VCM VSS nfet\nX2 xcorrelator_xmemory_n_mg a b VSS nfet\n"
check "an extraction names its hold nodes flat" {
    [hold_nodes $flat] eq {xrx.xafe.xcore.xcorrelator_xmemory_p_mg xrx.xafe.xcore.xcorrelator_xmemory_n_mg}
}
check "a schematic names them in its hierarchy" {
    [hold_nodes ".subckt correlator_memory OUT VCM\nXC14 MG VSS cap\n.ends\n"] eq {xrx.xafe.xcore.xcorrelator.xmemory_p.mg xrx.xafe.xcore.xcorrelator.xmemory_n.mg}
}
refuses "one hold node alone fails" "*no memory hold nodes*" {hold_nodes "X1 CORR_P xcorrelator_xmemory_p_mg VCM VSS nfet\n"}
refuses "a netlist without hold nodes fails" "*no memory hold nodes*" {hold_nodes "X1 a b c VSS nfet\n"}
refuses "a longer net name is no hold node" "*no memory hold nodes*" {hold_nodes "X1 xcorrelator_xmemory_p_mg2 xcorrelator_xmemory_n_mg_b c VSS nfet\n"}
check "each hold node is tied to VCM" {
    [hold_ties {a.mg b.mg}] eq "rhold0 a.mg xrx.xafe.vcm 1e9\nrhold1 b.mg xrx.xafe.vcm 1e9"
}

puts "tests: frame kinds and echo source"
check "an echo expects DET" {[expects_det {echo 3 0}] == 1}
check "a weak echo expects DET" {[expects_det {weak 7 90}] == 1}
check "a strong echo at 0 ns expects none" {[expects_det {strong 0 0}] == 0}
check "a strong echo at 10 ns expects none" {[expects_det {strong 10 0}] == 0}
check "a strong echo at 5 ns expects DET" {[expects_det {strong 5 0}] == 1}
check "no input expects none" {[expects_det {none}] == 0}
refuses "an unknown kind fails" "*unknown frame kind loud" {expects_det {loud 5 0}}
set source [echo_source {{none} {echo 3 90}} 5e-9 [dict get [bench_options quick] frame_period]]
check "the echo starts 3 ns after its frame's transmit" {[string match "*echo_at(1.08e-07, 0.00632, 1.5708)*" $source]}
check "a frame with no input adds no term" {[llength [regexp -all -inline {echo_at} $source]] == 1}

puts "tests: noise sizes"
check "white noise of 1 V/rtHz held for 0.5 s has a deviation of 1 V" {[near [white_sigma 1.0 0.5] 1.0 1e-12]}
check "four times the step halves the deviation" {[near [white_sigma 2e-9 40e-12] [expr {[white_sigma 2e-9 10e-12]/2}] 1e-15]}
# 4kTR at 85 C for 10 kohm is 14.06 nV/rtHz
check "interpolation costs nothing at DC" {[interpolation_gain 0 10e-12] == 1.0}
# 4 GHz over 38.92 ps: x = 0.489, (x/sin x)^2 = 1.084
check "interpolation gain at 4 GHz and 38.92 ps is 1.084" {[near [interpolation_gain 4e9 38.92e-12] 1.0836 0.0005]}
check "interpolation gain grows with the step" {[interpolation_gain 4e9 38.92e-12] > [interpolation_gain 4e9 9.73e-12]}
check "VTH source density is 14.06 nV/rtHz" {[near [vth_density] 14.06e-9 0.01e-9]}

puts "tests: frame grid"
proc grid_ok {grid} {
    set previous -1
    foreach point $grid {
        lassign $point time step
        set tenths [expr {$time*1e10}]
        if {$time <= $previous || abs($tenths - round($tenths)) < 0.005} {
            return 0
        }
        set previous $time
    }
    return 1
}
set grid [frame_grid 5e-9 {echo 5 0}]
check "grid times rise and stay off the control edges" {[grid_ok $grid]}
check "grid starts at the auto-zero" {[near [lindex $grid 0 0] 0.0 2e-12]}
check "grid ends with the LNA" {[near [lindex $grid end 0] 14.6e-9 25e-12]}
set steps [lsort -unique -real [lmap point $grid {lindex $point 1}]]
check "grid uses the three steps" {$steps eq [lsort -real [list $fine_step $medium_step $coarse_step]]}
set fine_points [lmap point $grid {expr {[lindex $point 1] == $fine_step ? [lindex $point 0] : [list]}}]
set fine_points [concat {*}$fine_points]
check "fine steps cover the echo" {[lindex $fine_points 0] <= 9.8e-9 + 2e-12 && [lindex $fine_points end] >= 12.2e-9 - 10e-12}
set late [frame_grid 0 {strong 10 0}]
check "a late strong echo extends the grid" {[lindex $late end 0] > 12.1e-9 && [grid_ok $late]}
check "a silent frame has no fine step" {[lsearch -index 1 -real [frame_grid 0 {none}] $fine_step] < 0}

puts "tests: breakpoint grid"
set grid_text [step_grid 2 5e-9 $short_period]
set grid_times {}
foreach line [split $grid_text "\n"] {
    if {[regexp {^\+ (\S+) 0$} $line -> time]} {
        lappend grid_times $time
    }
}
# 17 ns at 97.3 ps steps is 175 points a frame
check "the grid has 175 points a frame" {[llength $grid_times] == 350}
check "the grid starts at EN_RX's rise" {[near [lindex $grid_times 0] 0.0 2e-12]}
check "the second frame starts 50 ns later" {[near [lindex $grid_times 175] 50e-9 2e-12]}
check "the grid ends before EN_RX's fall" {[lindex $grid_times 174] <= 17e-9 && [lindex $grid_times 174] > 16.9e-9}
set rising 1
set previous -1
foreach time $grid_times {
    if {$time <= $previous} {set rising 0}
    set previous $time
}
check "grid times rise" {$rising}
check "grid times stay off the control edges" {[grid_ok [lmap time $grid_times {list $time 0}]]}
check "the grid source carries no signal" {[string match "*rgrid grid VSS 1meg" $grid_text]}

puts "tests: noise sources"
set frames {{echo 5 0} {none}}
set densities {rf 1e-9 squarer 3e-12 threshold 14e-9}
set first [noise_sources $frames 5e-9 $short_period $densities 7]
check "the same seed gives the same noise" {$first eq [noise_sources $frames 5e-9 $short_period $densities 7]}
check "another seed gives other noise" {$first ne [noise_sources $frames 5e-9 $short_period $densities 8]}
# squarer samples of the frames after the threshold frame, from the PWL text
proc source_values {text name} {
    set start [string first "$name " $text]
    set end [string first "+ )" $text $start]
    set values {}
    set body [string range $text [string first "pwl(time," $text $start]+9 $end-1]
    foreach {time value} [string map {"+" "" "," " "} $body] {
        lappend values [list $time $value]
    }
    return $values
}
set silent [noise_sources $frames 5e-9 $short_period {rf 0 squarer 0 threshold 0} 7]
check "zero densities give silent sources with no breakpoints" {
    [string first "pwl(" $silent] < 0
    && [string first "vrf_noise rf_echo rf_ac dc 0" $silent] >= 0
    && [string first "vvth_noise vth_noise VSS dc 0" $silent] >= 0
    && [string first "isquarer_noise xrx.xafe.corr_p xrx.xafe.corr_n dc 0" $silent] >= 0
}
check "one live source keeps its grid beside silent ones" {
    [string first "brf_noise rf_echo rf_ac v = pwl(time," [noise_sources $frames 5e-9 $short_period {rf 1e-9 squarer 0 threshold 0} 7]] >= 0
}
set samples [source_values $first bsquarer_noise]
set threshold_frame [lmap point $samples {expr {[lindex $point 0] < 45e-9 ? [lindex $point 1] : [list]}}]
check "the threshold frame carries no noise" {[lsort -unique -real [concat {*}$threshold_frame]] eq {0}}
set live {}
set after_hold {}
foreach point $samples {
    lassign $point time value
    if {$time >= 50e-9 && $time < 56.8e-9} {
        lappend live $value
    }
    if {$time > 64.0e-9 && $time < 64.6e-9} {
        lappend after_hold $value
    }
}
# coarse-step deviation for 3 pA/rtHz over 97.3 ps is 0.215 uA
check "squarer noise deviation matches its density" {[near [deviation $live] [white_sigma 3e-12 $coarse_step] 0.03e-6]}
check "squarer noise stops at the hold" {[lsort -unique -real $after_hold] eq {0}}

puts "tests: mismatch samples"
check "a header with mismatch on is a sample" {[is_mismatch_sample ".param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n"]}
check "a corner header is no sample" {![is_mismatch_sample ".param MC_MM_SWITCH=0\n.param mismatch_factor=1\n"]}
check "a switch of 10 is no sample" {![is_mismatch_sample ".param MC_MM_SWITCH=10\n"]}
check "the spread frames end at the first quiet frame" {
    [spread_frames {{echo 3 0} {none} {echo 5 0}}] eq [list {echo 3 0} none]
}
refuses "a frame list with no quiet frame fails" "*no frame without input*" {spread_frames {{echo 3 0} {strong 0 0}}}
set records [list {amp 0.90} {amp 1.40} {amp 0.95}]
check "the spread covers the threshold and quiet frames" {
    [near [dict get [spread_figure {{echo 3 0} {none}} $records] noecho_spread_mv] 50.0 1e-6]
}
set records [list {amp 0.95} {amp 1.40} {amp 0.90}]
check "the spread is the same in the other order" {
    [near [dict get [spread_figure {{echo 3 0} {none}} $records] noecho_spread_mv] 50.0 1e-6]
}

puts "tests: frame records"
set lines [join [list \
    [frame_line 0 -1 0.90 0.93 0.001 0.001 0.002 0.002 0.9] \
    [frame_line 1 1 1.50 0.93 0.001 0.050 0.060 0.060 0.9] \
    [frame_line 2 0 0.91 0.93 0.001 0.001 0.002 0.003 0.9]] "\n"]
set records [frame_records $lines 3]
check "records read every frame" {[llength $records] == 3 && [dict get [lindex $records 1] amp] == 1.50}
refuses "a missing frame fails" "*expected 4 frame records, found 3" {frame_records $lines 4}
refuses "a garbled value fails" "*frame value amp is not a number*" {frame_records [string map {"amp 1.50" "amp &amp_latch"} $lines] 3}
refuses "a short frame line fails" "*garbled frame line*" {frame_records [string map {" cm 0.9" ""} $lines] 3}
refuses "a line without COMP's rise fails" "*garbled frame line*" {frame_records [string map {" rise -1" ""} $lines] 3}
refuses "frames out of order fail" "*out of order" {frame_records [string map {"frame 2" "frame 5"} $lines] 3}

puts "tests: COMP rise"
set rise_lines [join [list \
    [frame_line 0 -1 0.90 0.93 0 0 0 0 0.9 -1] \
    [frame_line 1 1 1.50 0.93 0 0 0 0 0.9 9.93] \
    [frame_line 2 0 0.91 0.93 0 0 0 0 0.9 -1] \
    [frame_line 3 1 1.40 0.93 0 0 0 0 0.9 9.71]] "\n"]
check "the latest rise is taken" {[near [comp_rise [frame_records $rise_lines 4]] 9.93 1e-9]}
set reordered [join [list \
    [frame_line 0 -1 0.90 0.93 0 0 0 0 0.9 -1] \
    [frame_line 1 1 1.40 0.93 0 0 0 0 0.9 9.71] \
    [frame_line 2 0 0.91 0.93 0 0 0 0 0.9 -1] \
    [frame_line 3 1 1.50 0.93 0 0 0 0 0.9 9.93]] "\n"]
check "the latest rise does not depend on the order" {[near [comp_rise [frame_records $reordered 4]] 9.93 1e-9]}
check "the threshold frame's rise is not counted" {
    [near [comp_rise [frame_records [string map {"cm 0.9 rise -1\nframe 1" "cm 0.9 rise 11.5\nframe 1"} $rise_lines] 4]] 9.93 1e-9]
}
check "no rise gives no figure" {[comp_rise [frame_records $lines 3]] eq {}}

puts "tests: DET counts"
set counts [det_counts {{echo 5 0} {none}} $records]
check "an echo frame with DET counts" {[dict get $counts det_echo] == 1}
check "a silent frame without DET is correct" {[dict get $counts det_false] == 0 && [dict get $counts correct_frames] == 2}
set missed [frame_records [string map {"frame 1 det 1" "frame 1 det 0" "frame 2 det 0" "frame 2 det 1"} $lines] 3]
set counts [det_counts {{echo 5 0} {none}} $missed]
check "a missed echo and a false DET count as such" {[dict get $counts det_echo] == 0 && [dict get $counts det_false] == 1 && [dict get $counts correct_frames] == 0}

puts "tests: budget figures"
# threshold frame at 0.90 V, echoes at 3 and 5 ns, one silent frame at 0.92 V
set frames {{echo 3 0} {echo 5 0} {none} {echo 3 90}}
set budget_lines [join [list \
    [frame_line 0 -1 0.900 0.930 0.000 0.000 0.000 0.000 0.90] \
    [frame_line 1 -1 1.400 0.930 0.000 0.100 0.090 0.091 0.90] \
    [frame_line 2 -1 1.300 0.930 0.000 0.050 0.080 0.079 0.90] \
    [frame_line 3 -1 0.920 0.930 0.000 0.000 0.001 0.004 0.90] \
    [frame_line 4 -1 1.200 0.930 0.000 0.100 0.080 0.080 0.90]] "\n"]
set budget [budget_figures $frames [frame_records $budget_lines 5]]
check "spread is the widest no-echo difference" {[near [dict get $budget noecho_spread_mv] 20.0 1e-9]}
check "step is the smaller of two frames of one delay" {[near [dict get $budget step_3ns_mv] 300.0 1e-9]}
check "step of the 5 ns echo" {[near [dict get $budget step_5ns_mv] 400.0 1e-9]}
check "droop is the larger of two frames" {[near [dict get $budget droop_3ns_pct] 20.0 1e-9]}
check "integral of the 5 ns echo" {[near [dict get $budget integral_5ns_mv] 80.0 1e-9]}
check "hold change keeps its sign" {[near [dict get $budget hold_change_mv] 3.0 1e-9]}
check "echo over VTH is the smallest" {[near [dict get $budget echo_over_vth_mv] 270.0 1e-9]}
check "silent frame under VTH" {[near [dict get $budget quiet_under_vth_mv] 10.0 1e-9]}
# the same frames in the other order pick the same worst values
set reversed_lines [join [list \
    [frame_line 0 -1 0.900 0.930 0.000 0.000 0.000 0.000 0.90] \
    [frame_line 1 -1 1.200 0.930 0.000 0.100 0.080 0.080 0.90] \
    [frame_line 2 -1 0.920 0.930 0.000 0.000 0.001 0.004 0.90] \
    [frame_line 3 -1 1.300 0.930 0.000 0.050 0.080 0.079 0.90] \
    [frame_line 4 -1 1.400 0.930 0.000 0.100 0.090 0.091 0.90]] "\n"]
set reversed [budget_figures {{echo 3 90} {none} {echo 5 0} {echo 3 0}} [frame_records $reversed_lines 5]]
check "worst values do not depend on the order" {
    [dict get $reversed step_3ns_mv] == [dict get $budget step_3ns_mv]
    && [dict get $reversed droop_3ns_pct] == [dict get $budget droop_3ns_pct]
    && [dict get $reversed echo_over_vth_mv] == [dict get $budget echo_over_vth_mv]}
set lost [budget_figures {{echo 3 0}} [frame_records [join [list \
    [frame_line 0 -1 0.9 0.93 0 0 0 0 0.9] [frame_line 1 -1 0.9 0.93 0.01 0.005 0.004 0.004 0.9]] "\n"] 2]]
check "an echo with no integral by 5.5 ns counts as fully lost" {[dict get $lost droop_3ns_pct] == 100.0}

puts "tests: noise figures"
# noisy minus quiet: +10, -10, +10, -10 mV has a sample deviation of 11.55 mV
set quiet [frame_records $budget_lines 5]
set noisy [frame_records [join [list \
    [frame_line 0 0 0.900 0.930 0 0 0 0 0.9] \
    [frame_line 1 1 1.410 0.930 0 0.1 0.09 0.091 0.9] \
    [frame_line 2 1 1.290 0.930 0 0.05 0.08 0.079 0.9] \
    [frame_line 3 0 0.930 0.930 0 0 0.001 0.004 0.9] \
    [frame_line 4 1 1.190 0.930 0 0.1 0.08 0.08 0.9]] "\n"] 5]
set noise [noise_figures $frames $quiet $noisy $budget]
check "four frames give no noise estimate" {[dict size $noise] == 0}
set noise_frames_least 4
set noise [noise_figures $frames $quiet $noisy $budget]
check "noise is the deviation of the differences" {[near [dict get $noise noise_mv] 11.547 0.001]}
check "step to noise takes the weakest echo" {[near [dict get $noise step_to_noise] [expr {300.0/11.547}] 0.01]}
refuses "one frame gives no deviation" "*deviation needs two values" {deviation {1.0}}

puts "tests: deck assembly"
set work [file join [pwd] build test_receiver]
file mkdir $work
set ::env(SIGNOFF_DIR) $work
set ::env(SIGNOFF_HEADER) $work/header.spice
set ::env(SIGNOFF_NETLIST) $work/cells.spice
write_file $work/cells.spice ".subckt lna A B\n.ends lna\n"
set options [bench_options quick]
set deck [deck_text $root quick {{echo 5 0}} $options "trim0_code=0" "" 0 $work/noise.spice]
check "a schematic core is included from its level" {[string match "*spice/rx_core.spice*" $deck]}
check "the deck without logic holds afe_only" {[string match "*DET RX_DATA VDD VSS afe_only*" $deck]}
write_file $work/cells.spice ".subckt lna A B\n.ends lna\n.SUBCKT rx_core A B\n.ends\n"
set deck [deck_text $root quick {{echo 5 0}} $options "trim0_code=0" "" 1 $work/noise.spice]
check "an extracted core is not included twice" {![string match "*spice/rx_core.spice*" $deck]}
check "the counting deck holds the logic" {[string match "*DET RX_DATA VDD VSS moipul_rx*" $deck]}
file delete -force $work

puts "tests: logic load"
refuses "a log in which the logic did not load fails" "*the logic did not load*" {
    check_log counting "moipul_logic_cosim.vvp: Unable to open input file.\nCircuit: * Moipul quick run\n"
}
refuses "a co-simulator with no ports fails" "*the logic did not load*" {
    check_log counting "Instance: a.xrx.alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0.\n"
}
set work [file join [pwd] build test_receiver]
file mkdir $work/Capital_Run $work/no_logic/build/rtl
set ::env(SIGNOFF_DIR) $work/no_logic
refuses "a deck with logic fails when the logic is not built" "*the logic is not built*" {logic_line $work/no_logic 1}
check "a deck without logic needs none" {[string match "\\**" [logic_line $work/no_logic 0]]}

# ngspice runs moipul_rx in a folder whose path has a capital letter, with the
# logic there and without it
set probe "* Logic load probe\n.param vdd=1.8\n.include $root/spice/moipul_rx.spice\n"
append probe ".subckt moipul_afe RFIN PD EN_LNA EN_RX INT STB VTH TRIM0 TRIM1 COMP VDD VSS\nrcomp COMP VSS 1k\n.ends moipul_afe\n"
append probe "vdd VDD 0 1.8\nvclk CLK 0 pulse(0 1.8 1n 100p 100p 5n 10n)\nvrst RST_N 0 pwl(0 0 2n 0 2.1n 1.8)\n"
append probe "xrx 0 0 0 0 0 0 0 0 0 CLK RST_N DET RX_DATA VDD 0 moipul_rx\n.control\nset num_threads=1\ntran 1n 30n\n.endc\n.end\n"
set ::env(SIGNOFF_DIR) $work/Capital_Run
check "the built logic loads in a folder with capitals" {
    [catch {logic_line $root 1}] == 0 && [catch {run_deck probe $probe}] == 0
}
# Without its logic, ngspice's co-simulation hung in some of these runs, so the
# test bounds the run to show the log either way.
file delete [file join $work/Capital_Run $logic_image]
set ngspice_command {timeout 20 ngspice -b}
refuses "the same run without the logic fails" "*the logic did not load*" {run_deck probe $probe}
set ngspice_command {ngspice -b}
file delete -force $work

puts "tests: frame period"
set spaced_frames [dict get $frame_lists spaced]
set spaced_options [bench_options spaced]
set spaced_tx0 [dict get $spaced_options tx0]
set spaced_period [dict get $spaced_options frame_period]
check "the spaced bench runs a 3 ns echo, no input, then a 7 ns echo" {
    $spaced_frames eq {{echo 3 0} {none} {echo 7 0}}
}
check "the spaced bench expects DET on both echoes alone" {
    [lmap frame $spaced_frames {expects_det $frame}] eq {1 0 1}
}
check "the spaced bench's frames are 1 us apart" {$spaced_period == 1e-6}
set overload_frames [dict get $frame_lists overload]
check "the overload bench runs a -20 dBm echo, no input, then -20 dBm at 0 and 10 ns and no input" {
    $overload_frames eq {{strong 5 0} {none} {strong 0 0} {strong 10 0} {none}}
}
check "the overload bench expects DET on the in-window echo alone" {
    [lmap frame $overload_frames {expects_det $frame}] eq {1 0 0 0 0}
}
check "the overload bench's frame with no input follows the -20 dBm echo" {
    [lindex $overload_frames 1] eq {none}
}
set short_benches {quick frames frames45 recovery powerup overload}
check "the other benches keep 50 ns" {
    [lsearch -exact [lmap bench $short_benches {expr {[dict get [bench_options $bench] frame_period] == 50e-9}}] 0] < 0
}
check "every bench but spaced is a 50 ns bench" {
    [lsort [dict keys $frame_lists]] eq [lsort [concat $short_benches spaced]]
}

# Start of each echo term, in seconds
proc echo_starts {source} {
    return [lmap {whole start} [regexp -all -inline {echo_at\(([^,]+),} $source] {set start}]
}
# An echo that starts the given delay after the transmit of frame k
proc echo_lies_at {source tx0 period k delay} {
    set expected [expr {$tx0 + $k*$period + $delay}]
    foreach start [echo_starts $source] {
        if {[near $start $expected 1e-15]} {
            return 1
        }
    }
    return 0
}
set source [echo_source $spaced_frames $spaced_tx0 $spaced_period]
check "the spaced source has two echoes" {[llength [echo_starts $source]] == 2}
check "the 3 ns echo lies 3 ns after the first frame's transmit" {
    [echo_lies_at $source $spaced_tx0 1e-6 1 3e-9]
}
check "the 7 ns echo lies 7 ns after the third frame's transmit" {
    [echo_lies_at $source $spaced_tx0 1e-6 3 7e-9]
}
check "the 7 ns echo starts at 3.012 us" {[string match "*echo_at(3.012e-06, 0.00632, 0)*" $source]}
# the same check must reject a source built wrongly
check "a 50 ns period misses the 7 ns echo" {
    ![echo_lies_at [echo_source $spaced_frames $spaced_tx0 50e-9] $spaced_tx0 1e-6 3 7e-9]
}
check "swapped echoes miss the 7 ns echo" {
    ![echo_lies_at [echo_source {{echo 7 0} {none} {echo 3 0}} $spaced_tx0 1e-6] $spaced_tx0 1e-6 3 7e-9]
}

set setup [frame_setup $spaced_frames $spaced_tx0 $spaced_period 1]
check "the spaced setup hands the period to the measuring script" {
    [string first "let frame_period = 1e-06\n" $setup] >= 0
    && [string first "let frames = 4\n" $setup] >= 0
    && [string first "compose expects_det values 0 1 0 1\n" $setup] >= 0
}
check "a 50 ns setup hands over 50 ns" {
    [string first "let frame_period = 5e-08\n" [frame_setup [dict get $frame_lists frames] 5e-9 $short_period 1]] >= 0
}

# tstop and each frame's transmit, evaluated by ngspice from the measuring
# script's own lines
set measure_text [read_file $root/benches/frame_measure.control]
check "the measuring script fixes no period" {[string first "50e-9" $measure_text] < 0}
set tstop_line [regexp -inline -line {^let tstop = .*$} $measure_text]
set tx_line [regexp -inline -line {^\s*let tx = .*$} $measure_text]
check "the measuring script sets tstop and each transmit" {[llength $tstop_line] == 1 && [llength $tx_line] == 1}
set work [file join [pwd] build test_receiver]
file mkdir $work
proc measured_times {work setup frame} {
    set deck "* Frame time probe\nv1 a 0 1\nr1 a 0 1\n.control\n$setup\nop\n[lindex $::tstop_line 0]\nlet k = $frame\n"
    append deck "[string trim [lindex $::tx_line 0]]\necho \"times \$&tstop \$&tx\"\n.endc\n.end\n"
    write_file $work/times.sp $deck
    set log [exec ngspice -b $work/times.sp 2>@1]
    if {![regexp -line {^times (\S+) (\S+)$} $log -> tstop tx]} {
        fail "the time probe printed no times"
    }
    return [list $tstop $tx]
}
lassign [measured_times $work $setup 3] tstop tx
check "the spaced run stops after four 1 us frames" {[near $tstop 4e-6 1e-15]}
check "the third frame after the threshold one transmits at 3.005 us" {[near $tx 3.005e-6 1e-15]}
lassign [measured_times $work [frame_setup [dict get $frame_lists frames] 5e-9 $short_period 1] 3] tstop tx
check "the frames run stops after ten 50 ns frames" {[near $tstop 500e-9 1e-15]}
check "its third frame after the threshold one transmits at 155 ns" {[near $tx 155e-9 1e-15]}

set spaced_noise [noise_sources $spaced_frames $spaced_tx0 $spaced_period {rf 1e-9 squarer 3e-12 threshold 14e-9} 7]
set samples [source_values $spaced_noise bsquarer_noise]
set outside {}
set per_frame {0 0 0 0}
foreach point $samples {
    set time [lindex $point 0]
    set k [expr {int(round(($time - $spaced_tx0)/1e-6))}]
    set offset [expr {$time - $spaced_tx0 - $k*1e-6}]
    if {$k < 0 || $k > 3 || $offset < -5.1e-9 || $offset > 12.3e-9} {
        lappend outside $time
    } else {
        lset per_frame $k [expr {[lindex $per_frame $k] + 1}]
    }
}
check "the spaced noise grid lies in the frames, 1 us apart" {[llength $outside] == 0}
check "every spaced frame has its grid" {[tcl::mathfunc::min {*}$per_frame] > 100}
set live [lmap point $samples {expr {[lindex $point 0] > 2.9e-6 && [lindex $point 1] != 0 ? 1 : [list]}}]
check "the last spaced frame carries noise" {[llength [concat {*}$live]] > 0}
set grid_text [step_grid 4 $spaced_tx0 $spaced_period]
set grid_times [lmap {whole time} [regexp -all -inline -line {^\+ (\S+) 0$} $grid_text] {set time}]
check "the step grid starts each frame 1 us after the last" {
    [llength $grid_times] == 700 && [near [lindex $grid_times 175] 1e-6 2e-12] && [near [lindex $grid_times 525] 3e-6 2e-12]
}

set ::env(SIGNOFF_DIR) $work
set ::env(SIGNOFF_HEADER) $work/header.spice
set ::env(SIGNOFF_NETLIST) $work/cells.spice
write_file $work/cells.spice ".subckt lna A B\n.ends lna\n"
proc period_line {deck} {
    set drive [string first "benches/frame_drive.spice\n" $deck]
    set line [regexp -inline -line {^\.param frame_period=.*$} $deck]
    if {[llength $line] != 1 || [string first [lindex $line 0] $deck] < $drive} {
        return {}
    }
    return [lindex $line 0]
}
set deck [deck_text $root spaced $spaced_frames $spaced_options "trim0_code=0" "" 0 $work/noise.spice]
check "the spaced deck sets 1 us after the frame drive" {[period_line $deck] eq ".param frame_period=1e-06"}
check "the spaced deck carries the 1 us echoes" {[string first [echo_source $spaced_frames $spaced_tx0 1e-6] $deck] >= 0}
set deck [deck_text $root frames [dict get $frame_lists frames] [bench_options frames] "trim0_code=0" "" 0 $work/noise.spice]
check "the frames deck sets 50 ns after the frame drive" {[period_line $deck] eq ".param frame_period=5e-08"}

# The last .param of a name wins in ngspice, silently; the frame drive's
# 50 ns holds only where a deck sets no period after it.
proc enable_rise {work period_line} {
    set deck "* Frame drive probe\n.param vdd=1.8 tx0=5n margin=0.2 trim0_code=0 trim1_code=0\n"
    append deck ".include $::root/benches/frame_drive.spice\n$period_line\n.include $::root/benches/no_noise.spice\n"
    append deck "becho rf_emf rf_echo v = 0\nrrfin RFIN VSS 50\nramp xrx.xafe.amp_out VSS 1k\n"
    append deck "rcorr_p xrx.xafe.corr_p VSS 1k\nrcorr_n xrx.xafe.corr_n VSS 1k\n"
    append deck ".control\nset num_threads=1\ntran 1n 1.1u\nlet second = -1\nmeas tran second when v(en_rx)=0.9 rise=2\n"
    append deck "echo \"rise \$&second\"\n.endc\n.end\n"
    write_file $work/drive.sp $deck
    set log [exec ngspice -b $work/drive.sp 2>@1]
    if {![regexp -line {^rise (\S+)$} $log -> second]} {
        fail "the drive probe printed no rise"
    }
    return $second
}
check "the frame drive repeats every 50 ns by itself" {[near [enable_rise $work ""] 50e-9 0.1e-9]}
check "a deck's later frame_period moves the second frame to 1 us" {
    [near [enable_rise $work ".param frame_period=1e-06"] 1e-6 0.1e-9]
}
file delete -force $work

puts "tests: runner"
set saved [array get ::env]
unset -nocomplain ::env(SIGNOFF_HEADER)
refuses "a run without a header fails" "*SIGNOFF_HEADER is not set" {main quick}
array set ::env $saved
set ::env(SIGNOFF_HEADER) /nonexistent
set ::env(SIGNOFF_NETLIST) /nonexistent
set ::env(SIGNOFF_DIR) /nonexistent
refuses "an unknown bench fails" "*unknown bench nokit" {main nokit}

finish
