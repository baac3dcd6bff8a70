#!/usr/bin/env tclsh
# Receiver bench runner

# Icarus runs once in an ngspice process, so the trim code and noise search
# runs in a deck of its own, on the macro without its logic, before the deck
# that counts DET. The threshold is trimmed inside the counting deck, on its
# own mismatch sample.

proc fail {message} {
    return -code error "receiver: $message"
}

proc read_file {path} {
    if {![file readable $path]} {
        fail "missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Return the value of each "result NAME VALUE" line for the names asked.
proc search_results {log names} {
    set found [dict create]
    foreach line [split $log "\n"] {
        if {[regexp {^result (\w+) (\S+)$} [string trim $line] -> name value]} {
            if {![string is double -strict $value]} {
                fail "search result $name is not a number: $value"
            }
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "search gave no $name"
        }
    }
    return $found
}

# Return the "figure NAME = VALUE" lines as "NAME = VALUE".
proc figure_lines {log} {
    set figures {}
    foreach line [split $log "\n"] {
        set line [string trim $line]
        if {[string match "figure *" $line]} {
            if {![regexp {^figure (\w+) = (\S+)$} $line -> name value]
                || ![string is double -strict $value]} {
                fail "garbled figure line: $line"
            }
            lappend figures "$name = $value"
        }
    }
    if {[llength $figures] == 0} {
        fail "the run printed no figure"
    }
    return $figures
}

# Thermal noise of the 10 kohm VTH source at 85 C, white to 1/(2 step).
proc vth_sigma {step} {
    return [expr {sqrt(4 * 1.380649e-23 * 358.15 * 10e3 / (2 * $step))}]
}

# Assemble a deck; with logic 0 the receiver is the macro without its logic.
proc deck_text {root bench part control parameters logic} {
    set receiver [read_file $root/benches/$part.spice]
    set rx_file $::env(SIGNOFF_DIR)/moipul_rx.spice
    if {$logic} {
        write_file $rx_file [string map [list {$ROOT} $root] [read_file $root/spice/moipul_rx.spice]]
    } else {
        set receiver [regsub -all -line {moipul_rx$} $receiver afe_only]
        write_file $rx_file "* moipul_rx is not used in this deck\n"
    }
    set lines [list "* Moipul $bench run" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        ".include $root/spice/inductors.spice" \
        ".include $root/spice/rx_core.spice" \
        ".include $root/spice/moipul_afe.spice" \
        ".include $rx_file" \
        ".include $root/benches/afe_only.spice" \
        ".param $parameters" \
        ".include $root/benches/frame_drive.spice" \
        $receiver \
        $control \
        ".end"]
    return "[join $lines \n]\n"
}

# Refuse a log in which a measurement or a command failed, so that no
# figure is printed from a stale vector.
proc check_log {name log} {
    foreach line [split $log "\n"] {
        set line [string trim $line]
        if {[string match "*failed!" $line] || [string match "Error*" $line]} {
            fail "$name: $line"
        }
    }
}

proc run_deck {name text} {
    set deck $::env(SIGNOFF_DIR)/$name.sp
    set log $::env(SIGNOFF_DIR)/$name.log
    write_file $deck $text
    puts "receiver: running $name"
    if {[catch {exec ngspice -b $deck >& $log}]} {
        fail "ngspice failed on $name, see $log"
    }
    set text [read_file $log]
    check_log $name $text
    return $text
}

proc main {bench} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            fail "$name is not set"
        }
    }
    set root [pwd]
    set part $bench
    if {$bench eq "powerup"} {
        set part frames
    }

    # Noise steps off the 100 ps grid: a noise breakpoint on a control edge
    # stalls the transient (timestep too small). Runs without noise take a
    # one-second step, which sets no breakpoint at all.
    set step 9.73e-12
    set search_parameters "trim0_code=0 trim1_code=0 rf_sigma=0 vth_sigma=0 squarer_sigma=0 noise_step=1 echo_on=0"
    set search_control [read_file $root/benches/search.control]
    set log [run_deck search [deck_text $root $bench $part $search_control $search_parameters 0]]
    set found [search_results $log {trim_code rf_sigma squarer_sigma}]
    set code [expr {int([dict get $found trim_code])}]
    puts "trim_code = $code"
    puts "receiver: noise estimates sized from .noise: [dict get $found rf_sigma] V rms at RFIN, [dict get $found squarer_sigma] A rms across CORR"

    # The power-up run is no frames bench and carries no noise estimate.
    set rf_sigma [dict get $found rf_sigma]
    set squarer_sigma [dict get $found squarer_sigma]
    set threshold_sigma [vth_sigma $step]
    set noise_step $step
    if {$bench eq "powerup"} {
        set rf_sigma 0
        set squarer_sigma 0
        set threshold_sigma 0
        set noise_step 1
    }
    set parameters [format "trim0_code=%d trim1_code=%d rf_sigma=%s vth_sigma=%s squarer_sigma=%s noise_step=%s echo_on=1" \
        [expr {$code % 2}] [expr {$code / 2}] $rf_sigma $threshold_sigma $squarer_sigma $noise_step]
    if {$bench eq "powerup"} {
        set control [read_file $root/benches/powerup.control]
    } else {
        set control ".control\n[read_file $root/benches/$bench.setup]\n[read_file $root/benches/count.control]\n.endc"
    }
    set log [run_deck $bench [deck_text $root $bench $bench $control $parameters 1]]
    foreach line [figure_lines $log] {
        puts $line
    }
}

if {[info exists argv0] && [file tail $argv0] eq "receiver.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: receiver.tcl BENCH"
        exit 2
    }
    if {[catch {main [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
