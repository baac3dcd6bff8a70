#!/usr/bin/env tclsh
# Moipul logic flow

# The kit's stock OpenROAD flow places and routes the logic in build/flow and
# repairs it at the slow and the fast corner at once. Each corner is then
# timed alone on the routed database and its extracted parasitics, with the
# 5% derate, and the worst slack over both is the figure. The platform has
# one set of extraction rules, so both corners read the same parasitics.

# The SDC budgets COMP from the COMP rise that the receiver benches print at
# every corner: the slowest, 10.7 ns after transmit, is 5.7 ns after the CLK
# edge at 5 ns, and 1 ns of margin makes the 6.7 ns maximum input delay.

set stages {synth floorplan place cts route finish}
set result_folder results/sky130hd/moipul_logic/base
set log_folder logs/sky130hd/moipul_logic/base
set report_folder reports/sky130hd/moipul_logic/base

# A slack this large means that no path was timed.
set unconstrained_slack 1e6

proc fail {message} {
    return -code error "flow: $message"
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

# Return the values of the "result NAME VALUE" lines of the timing script.
proc timing_results {log} {
    set found [dict create]
    foreach line [split $log "\n"] {
        set line [string trim $line]
        if {![string match "result *" $line]} {
            continue
        }
        if {![regexp {^result (\w+) (\S+)$} $line -> name value]} {
            fail "timing line does not parse: $line"
        }
        if {![string is double -strict $value]} {
            fail "timing result $name is not a number: $value"
        }
        if {[dict exists $found $name]} {
            fail "timing result $name printed twice"
        }
        dict set found $name $value
    }
    foreach name {endpoints check_setup setup_slack_ns hold_slack_ns} {
        if {![dict exists $found $name]} {
            fail "timing result $name missing"
        }
    }
    if {[dict get $found check_setup] != 1} {
        fail "check_setup found unconstrained or unclocked paths"
    }
    if {[dict get $found endpoints] < 1} {
        fail "no timing endpoints"
    }
    foreach name {setup_slack_ns hold_slack_ns} {
        if {abs([dict get $found $name]) >= $::unconstrained_slack} {
            fail "$name is [dict get $found $name], so no path was timed"
        }
    }
    return $found
}

# Return the smallest of the corners' values of one figure.
proc worst_slack {corner_results name} {
    if {[dict size $corner_results] == 0} {
        fail "no corner was timed"
    }
    set worst ""
    dict for {corner values} $corner_results {
        if {![dict exists $values $name]} {
            fail "$name missing at corner $corner"
        }
        set value [dict get $values $name]
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# Return the violation count that detailed routing ends with.
proc route_violations {log} {
    set count ""
    set complete 0
    foreach line [split $log "\n"] {
        if {[regexp {\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$} [string trim $line] -> value]} {
            if {![string is integer -strict $value] || $value < 0} {
                fail "violation count does not parse: $line"
            }
            set count $value
        } elseif {[string match {*\[INFO DRT-0198\] Complete detail routing.*} $line]} {
            set complete 1
        }
    }
    if {!$complete} {
        fail "detailed routing did not complete"
    }
    if {$count eq ""} {
        fail "detailed routing printed no violation count"
    }
    return $count
}

# Count the markers of the router's final violation report.
proc report_violations {report} {
    set count 0
    foreach line [split $report "\n"] {
        if {[regexp {^\s*violation type:} $line]} {
            incr count
        }
    }
    return $count
}

# Return the value that the stock flow gives a variable of the configuration.
proc flow_variable {make_command name} {
    set output [exec {*}$make_command print-$name 2>@1]
    foreach line [split $output "\n"] {
        if {[regexp "^$name: (.*)$" $line -> value]} {
            return [string trim $value]
        }
    }
    fail "the flow does not set $name"
}

proc require_program {name} {
    if {[auto_execok $name] eq ""} {
        fail "$name not found"
    }
}

proc tail_of {path lines} {
    if {![file readable $path]} {
        return ""
    }
    return [join [lrange [split [read_text $path] "\n"] end-$lines end] "\n"]
}

proc main {} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    set flow_home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    foreach path [list $flow_home/Makefile $root/flow/config.mk $root/flow/constraint.sdc \
                      $root/flow/timing.tcl $root/rtl/moipul_logic.sv] {
        if {![file readable $path]} {
            fail "missing file $path"
        }
    }
    foreach program {make yosys openroad} {
        require_program $program
    }

    # Use at most two cores
    set cores 1
    catch {set cores [exec nproc]}
    if {$cores > 2} {
        set cores 2
    }

    # Start from an empty run folder
    set work build/flow
    file mkdir $work
    cd $work
    foreach folder {logs objects reports results} {
        file delete -force $folder
    }
    foreach old [glob -nocomplain flow.log timing_*.log] {
        file delete $old
    }

    set make_command [list make -f $flow_home/Makefile DESIGN_CONFIG=$root/flow/config.mk \
                          MOIPUL_ROOT=$root WORK_HOME=. NUM_CORES=$cores]

    # Run the stock flow
    foreach stage $::stages {
        puts "flow: $stage"
        flush stdout
        if {[catch {exec {*}$make_command $stage >>& flow.log} message]} {
            puts [tail_of flow.log 30]
            fail "stage $stage failed"
        }
    }
    foreach name {6_final.odb 6_final.spef} {
        if {![file readable $::result_folder/$name]} {
            fail "the flow wrote no $name"
        }
    }

    # Count routing violations
    set violations [route_violations [read_text $::log_folder/5_2_route.log]]
    set reported [report_violations [read_text $::report_folder/5_route_drc.rpt]]
    if {$reported != $violations} {
        fail "the router's log gives $violations violations and its report $reported"
    }
    puts "flow: $violations detailed-routing violations"

    # Time each corner alone
    set corner_results [dict create]
    set corners [flow_variable $make_command CORNERS]
    if {[llength $corners] < 2} {
        fail "the flow names fewer than two corners: $corners"
    }
    foreach corner $corners {
        set libraries [flow_variable $make_command [string toupper $corner]_LIB_FILES]
        if {[llength $libraries] != 1 || ![file readable [lindex $libraries 0]]} {
            fail "corner $corner has no single readable Liberty file: $libraries"
        }
        puts "flow: timing at $corner, [file tail [lindex $libraries 0]]"
        flush stdout
        set ::env(FLOW_ODB) $::result_folder/6_final.odb
        set ::env(FLOW_SPEF) $::result_folder/6_final.spef
        set ::env(FLOW_SDC) $root/flow/constraint.sdc
        set ::env(FLOW_LIBERTY) [lindex $libraries 0]
        set log timing_$corner.log
        if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $root/flow/timing.tcl >& $log}]} {
            puts [tail_of $log 30]
            fail "timing at $corner failed"
        }
        set values [timing_results [read_text $log]]
        dict set corner_results $corner $values
        puts [format "flow: %s setup slack %.3f ns, hold slack %.3f ns" $corner \
                  [dict get $values setup_slack_ns] [dict get $values hold_slack_ns]]
    }

    puts "setup_slack_ns = [worst_slack $corner_results setup_slack_ns]"
    puts "hold_slack_ns = [worst_slack $corner_results hold_slack_ns]"
    puts "violations = $violations"
}

if {[info exists argv0] && [file tail $argv0] eq "flow.tcl"} {
    if {[catch {main} message]} {
        puts stderr $message
        exit 1
    }
}
