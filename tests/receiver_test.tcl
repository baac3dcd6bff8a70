#!/usr/bin/env tclsh
# Receiver runner tests

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/benches/receiver.tcl

set passed 0
set failed 0

proc check {name condition} {
    if {[uplevel 1 [list expr $condition]]} {
        incr ::passed
        puts "pass: $name"
    } else {
        incr ::failed
        puts "FAIL: $name"
    }
}

proc refuses {name script} {
    if {[catch {uplevel 1 $script}]} {
        incr ::passed
        puts "pass: $name"
    } else {
        incr ::failed
        puts "FAIL: $name"
    }
}

# search results
set log "noise\nresult trim_code 2\nresult rf_sigma 2.5e-4\nresult squarer_sigma 3e-9\n"
set found [search_results $log {trim_code rf_sigma squarer_sigma}]
check "search reads the trim code" {[dict get $found trim_code] == 2}
check "search reads the squarer noise" {abs([dict get $found squarer_sigma] - 3e-9) < 1e-20}
check "search reads the noise" {abs([dict get $found rf_sigma] - 2.5e-4) < 1e-12}
refuses "search without the squarer noise fails" {
    search_results "result trim_code 1\nresult rf_sigma 1e-4\n" {trim_code rf_sigma squarer_sigma}
}
refuses "search with an unset value fails" {
    search_results "result trim_code 1\nresult rf_sigma \nresult squarer_sigma &squarer_noise\n" {trim_code rf_sigma squarer_sigma}
}

# figure lines
set figures [figure_lines "x\nfigure det_echo = 6\ndet_peak = 1.8 at= 2e-8\nfigure det_false = 0\n"]
check "figures pass through in order" {$figures eq {{det_echo = 6} {det_false = 0}}}
refuses "a figure of an unset vector fails" {figure_lines "figure det_echo = &det_echo\n"}
refuses "a log without figures fails" {figure_lines "det_peak = 1.8\n"}

# logs with a failed measurement
check "a clean log passes" {[catch {check_log run "No. of Data Rows : 12\ndet_peak = 1.8 at= 2e-8\n"}] == 0}
refuses "a failed meas fails the run" {
    check_log run " meas tran amp_latch find v(xrx.xafe.amp_out) at=1.4e-08 failed!\n"
}
refuses "an ngspice error fails the run" {
    check_log run "Error: measure  amp_latch  find(AT) : out of interval\n"
}

# threshold noise: 4kTR at 85 C over 50 GHz is 3.14 mV rms
set sigma [vth_sigma 10e-12]
check "threshold noise is 3.14 mV at 10 ps steps" {abs($sigma - 3.142e-3) < 0.01e-3}
check "threshold noise halves at four times the step" {abs([vth_sigma 40e-12] - $sigma/2) < 1e-9}

# deck assembly needs the files signoff gives
set saved [array get ::env]
unset -nocomplain ::env(SIGNOFF_HEADER)
refuses "a run without a header fails" {main quick}
array set ::env $saved

puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
