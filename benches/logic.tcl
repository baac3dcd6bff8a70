#!/usr/bin/env tclsh
# Logic bench runner

# Each mode compiles its benches with Icarus and runs them in build/logic.
# The receiver bench and the edge cases run as two simulations, so that the
# model's 2.5 ps steps stop with the receiver's frames.
set runs {
    bench {
        logic_bench {tests/logic/logic_bench.sv tests/logic/logic_checker.sv
                     model/moipul_model.sv rtl/moipul_logic.sv}
        logic_edges {tests/logic/logic_edges.sv tests/logic/logic_checker.sv rtl/moipul_logic.sv}
    }
    reset {
        logic_reset {tests/logic/logic_reset.sv rtl/moipul_logic.sv}
    }
}

# Check groups that each bench must report
set bench_groups {logic_bench {receiver frames} logic_edges {edges}}

set include_folder tests/cases
set parameter_file tests/cases/model_tt.svh

proc fail {message} {
    return -code error "logic: $message"
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Return the integers of the first line that matches a pattern, which must match once.
proc single_line {log pattern what} {
    set found {}
    foreach line [split $log "\n"] {
        set values [regexp -inline $pattern [string trim $line]]
        if {[llength $values] > 0} {
            lappend found [lrange $values 1 end]
        }
    }
    if {[llength $found] == 0} {
        fail "no $what line"
    }
    if {[llength $found] > 1} {
        fail "$what printed [llength $found] times"
    }
    return [lindex $found 0]
}

# Refuse a log with a simulator error or without its end.
proc check_complete {log} {
    foreach line [split $log "\n"] {
        if {[regexp {^(ERROR|FATAL|VVP error)|error:} $line]} {
            fail "simulator error: $line"
        }
    }
    single_line $log {^bench complete$} "bench complete"
}

proc count_lines {log prefix} {
    set count 0
    foreach line [split $log "\n"] {
        if {[string match "$prefix *" $line]} {
            incr count
        }
    }
    return $count
}

# Return the failed checks of one bench's log, with every group it must report.
proc bench_failures {log groups} {
    check_complete $log
    set sum 0
    foreach group $groups {
        lassign [single_line $log "^group $group checks (\\d+) failures (\\d+)( detections \\d+)?\$" "group $group"] \
            checks failures
        if {$checks < 1} {
            fail "group $group ran no checks"
        }
        incr sum $failures
    }
    lassign [single_line $log {^total failures (\d+)$} "total failures"] total
    if {$total != $sum} {
        fail "total failures $total differ from the groups' $sum"
    }
    set listed [count_lines $log FAIL]
    if {$listed != $total} {
        fail "$listed FAIL lines for $total failures"
    }
    return $total
}

# Return the unknown output bits of the reset test's log.
proc reset_unknowns {log} {
    check_complete $log
    lassign [single_line $log {^unknown before reset (\d+)$} "unknown before reset"] before
    if {$before != 2} {
        fail "only $before of 2 output bits were unknown before reset, so the test started from a known state"
    }
    lassign [single_line $log {^reset instants (\d+)$} "reset instants"] in_reset
    lassign [single_line $log {^run instants (\d+)$} "run instants"] after_release
    lassign [single_line $log {^total instants (\d+) unknown (\d+)$} "total instants"] instants unknown
    if {$in_reset < 1 || $after_release < 1} {
        fail "no instant checked in reset or after release"
    }
    if {$in_reset + $after_release != $instants} {
        fail "$instants instants differ from $in_reset in reset and $after_release after release"
    }
    lassign [single_line $log {^stretch samples high (\d+)$} "stretch samples high"] highs
    if {$highs < 1} {
        fail "RX_DATA never rose after release, so the inputs exercised nothing"
    }
    set listed [count_lines $log UNKNOWN]
    if {$listed != $unknown} {
        fail "$listed UNKNOWN lines for $unknown unknown bits"
    }
    return $unknown
}

proc run_bench {work top files} {
    foreach file [concat $files [list $::parameter_file]] {
        if {![file readable $file]} {
            fail "missing file $file"
        }
    }
    file delete -force $work/$top.vvp $work/$top.log
    puts "logic: compile $top"
    flush stdout
    if {[catch {exec iverilog -g2012 -I $::include_folder -s $top -o $work/$top.vvp {*}$files 2>@1} message]} {
        puts $message
        fail "$top does not compile"
    }
    puts "logic: run $top"
    flush stdout
    set status [catch {exec vvp -n $work/$top.vvp >& $work/$top.log}]
    set log [read_text $work/$top.log]
    puts -nonewline $log
    if {$status} {
        fail "$top stopped with an error"
    }
    return $log
}

proc main {mode} {
    if {![dict exists $::runs $mode]} {
        fail "unknown mode $mode (bench or reset)"
    }
    cd [file dirname [file dirname [file normalize [info script]]]]
    foreach program {iverilog vvp} {
        if {[auto_execok $program] eq ""} {
            fail "$program not found"
        }
    }
    set work build/logic/$mode
    file mkdir $work

    if {$mode eq "bench"} {
        set failures 0
        dict for {top files} [dict get $::runs bench] {
            set log [run_bench $work $top $files]
            incr failures [bench_failures $log [dict get $::bench_groups $top]]
        }
        puts "failures = $failures"
    } else {
        dict for {top files} [dict get $::runs reset] {
            set unknown [reset_unknowns [run_bench $work $top $files]]
        }
        puts "unknown_outputs = $unknown"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "logic.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: logic.tcl bench|reset"
        exit 2
    }
    if {[catch {main [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
