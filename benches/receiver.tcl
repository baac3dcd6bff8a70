#!/usr/bin/env tclsh
# Receiver bench runner

# Icarus runs once in an ngspice process, so a bench runs up to three decks.
# The search deck holds the macro without its logic, picks the trim code and
# sizes the noise from .noise. The budget deck runs the frames once without
# noise or logic, for the budget figures. The counting deck holds the logic
# and the noise estimates and counts DET. Each deck trims the threshold in its
# own first frame, which has no echo and no noise.

# Frames after the threshold frame, each {kind delay_ns phase_deg}. Frames
# repeat every 50 ns unless bench_options gives the bench another period.
set frame_lists {
    quick    {{echo 5 0} {none}}
    frames   {{none} {echo 3 0} {strong 0 0} {echo 5 0} {strong 10 0} {echo 7 0}
              {echo 3 90} {echo 5 90} {echo 7 90}}
    frames45 {{weak 3 0} {weak 5 0} {weak 7 0} {weak 3 90} {weak 5 90} {weak 7 90}}
    recovery {{strong 5 0} {echo 5 0} {none}}
    powerup  {{echo 5 0} {none} {echo 5 90}}
    spaced   {{echo 3 0} {none} {echo 7 0}}
    overload {{strong 5 0} {none} {strong 0 0} {strong 10 0} {none}}
}

# Source EMF of each kind, twice the matched amplitude (-40, -45 and -20 dBm)
set emf_volts {echo 6.32e-3 weak 3.56e-3 strong 63.2e-3}

# Frame periods: 50 ns packs the frames close; 1 us is the 1 MHz PRF
set short_period 50e-9
set prf_period 1e-6

# Threshold margin over the no-echo AMP_OUT, one value for every corner
set margin_volts 0.2

# Noise grid steps. They stay off the 100 ps grid of the control edges,
# because a breakpoint on an edge stalls the transient.
set coarse_step 97.3e-12
set medium_step 38.92e-12
set fine_step 9.73e-12

# Decks without noise have no grid of breakpoints, and at the default reltol
# the simulator steps over the 4 GHz tone: the 5 ns echo's integral came out
# 14% low (39.5 against 46.1 mV with a 10 ps step cap, extracted core, tt).
# At 2e-4 it is within 0.2% of the capped run with a sixth of its steps.
set quiet_reltol 2e-4

# Solver line of the transient decks. KLU was 18% faster on one extracted
# deck but lost the initial timepoint on another, so the default solver stays.
set transient_solver ""

# Hold capacitor kT/C through the memory devices, differential, per frame
set hold_ktc_amps 0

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
    return $figures
}

# Refuse a log in which a measurement or a command failed, so that no
# figure is printed from a stale vector.
proc check_log {name log} {
    foreach line [split $log "\n"] {
        set line [string trim $line]
        if {[string match "*failed!" $line] || [string match "Error*" $line]} {
            fail "$name: $line"
        }
        # a logic that did not load leaves DET low, which reads as no detection
        if {[string match "*Unable to open input file*" $line]
            || [string match "*mismatched XSPICE/co-simulator*" $line]} {
            fail "$name: the logic did not load ($line)"
        }
        # the last of ngspice's operating-point aids; it goes on from a
        # transient op with the time-zero sources, which is not the state asked
        if {[string match "*source stepping failed*" $line]} {
            fail "$name: operating point not found ($line)"
        }
    }
}

# Frame kinds
proc expects_det {frame} {
    lassign $frame kind delay
    switch -- $kind {
        none {return 0}
        echo - weak {return 1}
        strong {return [expr {$delay >= 3 && $delay <= 7}]}
        default {fail "unknown frame kind $kind"}
    }
}

proc is_quiet {frame} {
    return [expr {[lindex $frame 0] eq "none"}]
}

# Behavioural source of the echo EMF for every frame
proc echo_source {frames tx0 period} {
    set terms {}
    set k 0
    foreach frame $frames {
        incr k
        lassign $frame kind delay phase
        if {$kind eq "none"} {
            continue
        }
        if {![dict exists $::emf_volts $kind]} {
            fail "unknown frame kind $kind"
        }
        set start [expr {$tx0 + $k*$period + $delay*1e-9}]
        lappend terms [format "echo_at(%.6g, %g, %.6g)" $start [dict get $::emf_volts $kind] \
            [expr {$phase*acos(-1)/180.0}]]
    }
    if {[llength $terms] == 0} {
        return "becho rf_emf rf_echo v = 0"
    }
    return "becho rf_emf rf_echo v = [join $terms " + "]"
}

# Grid of one frame, in ns from transmit: coarse steps through the auto-zero
# from -5 ns, medium steps while the LNA is on (1.8 to 9.6 ns), and fine
# steps wherever an echo brings RF (from 0.2 ns before it to 0.2 ns after).
proc frame_windows {frame} {
    set windows [list [list -5.0 1.8 $::coarse_step] [list 1.8 9.6 $::medium_step]]
    lassign $frame kind delay
    if {$kind ne "none"} {
        lappend windows [list [expr {$delay - 0.2}] [expr {$delay + 2.2}] $::fine_step]
    }
    return $windows
}

# Step at an offset: the finest window that holds it, or none past them all
proc grid_step {windows offset} {
    set step {}
    foreach window $windows {
        lassign $window from to size
        if {$offset >= $from && $offset <= $to && ($step eq {} || $size < $step)} {
            set step $size
        }
    }
    return $step
}

# Move an offset (ns) within 0.5 ps of the 100 ps grid of the control edges
# 1.3 ps later, so no grid point falls on an edge.
proc clear_of_edges {offset} {
    set tenths [expr {$offset*10.0}]
    if {abs($tenths - round($tenths)) < 0.005} {
        return [expr {round($tenths)/10.0 + 0.0013}]
    }
    return $offset
}

# Grid points of one frame as {time step}
proc frame_grid {tx frame} {
    set windows [frame_windows $frame]
    set starts {}
    foreach window $windows {
        lappend starts [lindex $window 0]
    }
    set points {}
    set offset -5.0
    set last [tcl::mathfunc::max {*}[lmap window $windows {lindex $window 1}]]
    while {$offset <= $last} {
        set offset [clear_of_edges $offset]
        set step [grid_step $windows $offset]
        if {$step eq {}} {
            # between windows: go on at the next window's start
            set later [lmap start $starts {expr {$start > $offset ? $start : [list]}}]
            set offset [tcl::mathfunc::min {*}[concat {*}$later]]
            continue
        }
        lappend points [list [expr {$tx + $offset*1e-9}] $step]
        set next [expr {$offset + $step*1e9}]
        # land on a finer window's start rather than step over it
        foreach start $starts {
            if {$start > $offset && $start < $next && [grid_step $windows $start] < $step} {
                set next $start
            }
        }
        set offset $next
    }
    return $points
}

# Standard normal deviate from the seeded generator (Box-Muller)
proc normal {} {
    set u [expr {rand()}]
    while {$u <= 0.0} {
        set u [expr {rand()}]
    }
    return [expr {sqrt(-2.0*log($u))*cos(2.0*acos(-1)*rand())}]
}

# Sample deviation of white noise of a one-sided density held over a step
proc white_sigma {density step} {
    return [expr {$density*sqrt(1.0/(2.0*$step))}]
}

# Linear interpolation between samples lowers the density at a frequency
# by sinc^4; return the amplitude factor that restores it.
proc interpolation_gain {frequency step} {
    set x [expr {acos(-1)*$frequency*$step}]
    if {$x == 0} {
        return 1.0
    }
    return [expr {($x/sin($x))**2}]
}

# Thermal noise density of the 10 kohm VTH source at 85 C
proc vth_density {} {
    return [expr {sqrt(4*1.380649e-23*358.15*10e3)}]
}

# Text of one noise source from {time value} points. The samples enter a
# behavioural source's pwl() of time, which interpolates them without a
# breakpoint at each one: a PWL source's breakpoints doubled the counting
# deck's steps (6633 against 3382 over three frames at tt, extracted core)
# for the same echo integral within 0.2%.
proc pwl_source {name nodes points} {
    # a silent source sets nothing
    if {[lsort -unique -real [lmap point $points {lindex $point 1}]] eq {0}} {
        return "$name $nodes dc 0"
    }
    set kind [expr {[string index $name 0] eq "i" ? "i" : "v"}]
    set lines [list "b[string range $name 1 end] $nodes $kind = pwl(time,"]
    set row {}
    set count [llength $points]
    set k 0
    foreach point $points {
        incr k
        set pair [format "%.13g, %.6g" {*}$point]
        lappend row [expr {$k < $count ? "$pair," : $pair}]
        if {[llength $row] == 6} {
            lappend lines "+ [join $row " "]"
            set row {}
        }
    }
    if {[llength $row]} {
        lappend lines "+ [join $row " "]"
    }
    lappend lines "+ )"
    return [join $lines "\n"]
}

# Seeded noise sources on the frame grid. Frame 0 is the threshold frame and
# carries none. Each sample sits in its source's window and the last point
# of every frame is zero. Between frames a source ramps from that zero to the
# next frame's first sample, over about 35 ns at 50 ns spacing and 985 ns at
# 1 us. With all densities zero the grid still sets the same breakpoints.
proc noise_sources {frames tx0 period densities seed} {
    expr {srand($seed)}
    set rf {}
    set squarer {}
    set threshold {}
    set all [linsert $frames 0 {none}]
    for {set k 0} {$k < [llength $all]} {incr k} {
        set frame [lindex $all $k]
        set tx [expr {$tx0 + $k*$period}]
        set on [expr {$k > 0}]
        set hold [expr {$on*$::hold_ktc_amps*[normal]}]
        set grid [frame_grid $tx $frame]
        set last [expr {[llength $grid] - 1}]
        set index 0
        foreach point $grid {
            lassign $point time step
            set offset [expr {$time - $tx}]
            set live [expr {$on && $index < $last}]
            set rf_value 0
            if {$live && $offset >= 1.8e-9 && $offset <= 9.6e-9} {
                set rf_value [expr {[white_sigma [dict get $densities rf] $step]
                    *[interpolation_gain 4e9 $step]*[normal]}]
            }
            set squarer_value 0
            if {$live && $offset < 9.0e-9} {
                set squarer_value [expr {[white_sigma [dict get $densities squarer] $step]*[normal]}]
                if {$offset >= 2.0e-9} {
                    set squarer_value [expr {$squarer_value + $hold}]
                }
            }
            set threshold_value 0
            if {$live} {
                set threshold_value [expr {[white_sigma [dict get $densities threshold] $step]*[normal]}]
            }
            lappend rf [list $time $rf_value]
            lappend squarer [list $time $squarer_value]
            lappend threshold [list $time $threshold_value]
            incr index
        }
    }
    return [join [list \
        "* Seeded noise estimates sized from .noise, on the frame grid" \
        [pwl_source vrf_noise "rf_echo rf_ac" $rf] \
        [pwl_source vvth_noise "vth_noise VSS" $threshold] \
        [pwl_source isquarer_noise "xrx.xafe.corr_p xrx.xafe.corr_n" $squarer]] "\n"]
}

# Breakpoints every coarse step over each frame's active part, from EN_RX's
# rise to its fall, for a deck whose step cap is too long for the frames
proc step_grid {count tx0 period} {
    set points {}
    for {set k 0} {$k < $count} {incr k} {
        set tx [expr {$tx0 + $k*$period}]
        for {set offset -5.0} {$offset <= 12.0} {set offset [expr {$offset + $::coarse_step*1e9}]} {
            lappend points [format "%.13g 0" [expr {$tx + [clear_of_edges $offset]*1e-9}]]
        }
    }
    set lines [list "* Breakpoint grid over the frames" "vgrid grid VSS pwl("]
    foreach point $points {
        lappend lines "+ $point"
    }
    lappend lines "+ )" "rgrid grid VSS 1meg"
    return [join $lines \n]
}

# Control lines that describe the frames to the measuring script
proc frame_setup {frames tx0 period noisy} {
    set expected {0}
    foreach frame $frames {
        lappend expected [expects_det $frame]
    }
    return [join [list \
        "set num_threads=1" \
        [format "let first_tx = %.6g" $tx0] \
        [format "let frame_period = %.6g" $period] \
        "let frames = [llength $expected]" \
        "compose expects_det values [join $expected " "]" \
        "let counting = $noisy" \
        "let use_ic = 0" \
        [format "let margin = %g" $::margin_volts]] "\n"]
}

# Per-frame records "frame K det D amp A vth V start S mid M hold H late L cm C rise R"
proc frame_records {log count} {
    set records {}
    foreach line [split $log "\n"] {
        set line [string trim $line]
        if {![string match "frame *" $line]} {
            continue
        }
        set fields [lrange $line 2 end]
        if {[llength $fields] != 18} {
            fail "garbled frame line: $line"
        }
        set record [dict create index [lindex $line 1]]
        foreach {name value} $fields {
            if {![string is double -strict $value]} {
                fail "frame value $name is not a number: $line"
            }
            dict set record $name $value
        }
        lappend records $record
    }
    if {[llength $records] != $count} {
        fail "expected $count frame records, found [llength $records]"
    }
    for {set k 0} {$k < $count} {incr k} {
        if {[dict get [lindex $records $k] index] != $k} {
            fail "frame records out of order"
        }
    }
    return $records
}

# Latest COMP rise over the frames after the threshold frame, in ns from
# transmit; none where COMP never rose
proc comp_rise {records} {
    set rises {}
    foreach record [lrange $records 1 end] {
        if {[dict get $record rise] > 0} {
            lappend rises [dict get $record rise]
        }
    }
    if {[llength $rises] == 0} {
        return {}
    }
    return [tcl::mathfunc::max {*}$rises]
}

# DET counts of the counting run
proc det_counts {frames records} {
    set det_echo 0
    set det_false 0
    set echo_frames 0
    set k 0
    foreach frame $frames {
        incr k
        set hit [expr {[dict get [lindex $records $k] det] > 0.5}]
        if {[expects_det $frame]} {
            incr echo_frames
            incr det_echo $hit
        } else {
            incr det_false $hit
        }
    }
    set quiet_frames [expr {[llength $frames] - $echo_frames}]
    return [dict create det_echo $det_echo det_false $det_false \
        correct_frames [expr {$det_echo + $quiet_frames - $det_false}]]
}

proc mean {values} {
    if {[llength $values] == 0} {
        fail "mean of no values"
    }
    return [expr {[tcl::mathop::+ {*}$values]/double([llength $values])}]
}

proc deviation {values} {
    if {[llength $values] < 2} {
        fail "deviation needs two values"
    }
    set centre [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $centre)**2}]
    }
    return [expr {sqrt($sum/([llength $values] - 1))}]
}

# Budget figures of the noise-free run, in mV and percent
# A mismatch sample judges only the no-echo spread from the noise-free deck,
# so that deck stops after the first frame with no input.
proc spread_frames {frames} {
    set k [lsearch -exact -index 0 $frames none]
    if {$k < 0} {
        fail "no frame without input for the no-echo spread"
    }
    return [lrange $frames 0 $k]
}

proc spread_figure {frames records} {
    set quiet [list [dict get [lindex $records 0] amp]]
    set k 0
    foreach frame $frames {
        incr k
        if {[is_quiet $frame]} {
            lappend quiet [dict get [lindex $records $k] amp]
        }
    }
    return [dict create noecho_spread_mv \
        [expr {1e3*([tcl::mathfunc::max {*}$quiet] - [tcl::mathfunc::min {*}$quiet])}]]
}

proc is_mismatch_sample {header} {
    return [regexp -nocase {mc_mm_switch\s*=\s*1\M} $header]
}

proc budget_figures {frames records} {
    set reference [dict get [lindex $records 0] amp]
    set quiet [list $reference]
    set steps [dict create]
    set echo_margin {}
    set quiet_margin {}
    set hold_change 0.0
    set k 0
    foreach frame $frames {
        incr k
        set record [lindex $records $k]
        set amp [dict get $record amp]
        set over [expr {1e3*($amp - [dict get $record vth])}]
        set change [expr {1e3*([dict get $record late] - [dict get $record hold])}]
        if {abs($change) > abs($hold_change)} {
            set hold_change $change
        }
        if {[is_quiet $frame]} {
            lappend quiet $amp
        }
        if {[expects_det $frame]} {
            lappend echo_margin $over
        } else {
            lappend quiet_margin [expr {-$over}]
        }
        lassign $frame kind delay
        if {$kind eq "echo" || $kind eq "weak"} {
            set step [expr {1e3*($amp - $reference)}]
            dict lappend steps $delay $step
            set integral [expr {1e3*([dict get $record hold] - [dict get $record start])}]
            if {$delay == 3} {
                # an integral that has not risen by 5.5 ns counts as lost
                set rise [expr {[dict get $record mid] - [dict get $record start]}]
                if {$rise <= 0} {
                    dict lappend droops 3 100.0
                } else {
                    dict lappend droops 3 [expr {100*([dict get $record mid] - [dict get $record hold])/$rise}]
                }
            }
            if {$delay == 5} {
                dict lappend integrals 5 $integral
            }
        }
    }
    set figures [dict create \
        noecho_spread_mv [expr {1e3*([tcl::mathfunc::max {*}$quiet] - [tcl::mathfunc::min {*}$quiet])}] \
        hold_change_mv $hold_change]
    foreach delay [lsort -integer [dict keys $steps]] {
        dict set figures step_${delay}ns_mv [tcl::mathfunc::min {*}[dict get $steps $delay]]
    }
    if {[info exists droops]} {
        dict set figures droop_3ns_pct [tcl::mathfunc::max {*}[dict get $droops 3]]
    }
    if {[info exists integrals]} {
        dict set figures integral_5ns_mv [tcl::mathfunc::min {*}[dict get $integrals 5]]
    }
    if {[llength $echo_margin]} {
        dict set figures echo_over_vth_mv [tcl::mathfunc::min {*}$echo_margin]
    }
    if {[llength $quiet_margin]} {
        dict set figures quiet_under_vth_mv [tcl::mathfunc::min {*}$quiet_margin]
    }
    return $figures
}

# Noise at AMP_OUT at the latch instant: the noisy run less the noise-free
# one, frame by frame, over the frames after the threshold frame. A run of
# fewer than six frames gives no estimate.
set noise_frames_least 6

proc noise_figures {frames quiet_records noisy_records budget} {
    if {[llength $frames] < $::noise_frames_least} {
        return [dict create]
    }
    set differences {}
    for {set k 1} {$k <= [llength $frames]} {incr k} {
        lappend differences [expr {1e3*([dict get [lindex $noisy_records $k] amp]
            - [dict get [lindex $quiet_records $k] amp])}]
    }
    set noise [deviation $differences]
    set figures [dict create noise_mv $noise]
    set weakest {}
    dict for {name value} $budget {
        if {[regexp {^step_\d+ns_mv$} $name]} {
            lappend weakest $value
        }
    }
    if {[llength $weakest] && $noise > 0} {
        dict set figures step_to_noise [expr {[tcl::mathfunc::min {*}$weakest]/$noise}]
    }
    return $figures
}

# Assemble a deck; with logic 0 the receiver is the macro without its logic.
# The current memories' hold nodes float in DC once the auto-zero ends, and
# the operating point of the AC and noise runs does not converge with them.
# The search deck ties each to VCM through 1 Gohm, the level it holds in a
# frame; its noise current is far below the squarer's.
set hold_ohms 1e9

proc hold_nodes {netlist} {
    set flat {xcorrelator_xmemory_p_mg xcorrelator_xmemory_n_mg}
    set found 0
    foreach net $flat {
        if {[regexp -nocase -line "\\m$net\\M" $netlist]} {incr found}
    }
    if {$found == 2} {
        return [lmap net $flat {string cat xrx.xafe.xcore. $net}]
    }
    if {[regexp -nocase -line {^\.subckt correlator_memory\s} $netlist]} {
        return {xrx.xafe.xcore.xcorrelator.xmemory_p.mg xrx.xafe.xcore.xcorrelator.xmemory_n.mg}
    }
    fail "no memory hold nodes found in the netlist"
}

proc hold_ties {nodes} {
    set lines {}
    set k 0
    foreach node $nodes {
        lappend lines "rhold$k $node xrx.xafe.vcm $::hold_ohms"
        incr k
    }
    return [join $lines \n]
}

# ngspice lowercases the co-simulation's path, so moipul_rx loads the logic
# by a relative name from the run folder, where ngspice runs.
set logic_image moipul_logic_cosim.vvp

proc logic_line {root logic} {
    if {!$logic} {
        return "* this deck holds no logic"
    }
    set image $root/build/rtl/$::logic_image
    if {![file readable $image]} {
        fail "the logic is not built: missing $image"
    }
    file copy -force $image [file join $::env(SIGNOFF_DIR) $::logic_image]
    return ".include $root/spice/moipul_rx.spice"
}

proc deck_text {root name frames options parameters control logic noise_file {solver ""}} {
    set model [expr {$logic ? "moipul_rx" : "afe_only"}]
    set rx_line [logic_line $root $logic]
    set tx0 [dict get $options tx0]
    set period [dict get $options frame_period]
    # A drawn rx_core comes extracted in the cell netlist; its schematic
    # level is included only when it does not.
    set core ".include $root/spice/rx_core.spice"
    if {[regexp -nocase -line {^\.subckt rx_core\s} [read_file $::env(SIGNOFF_NETLIST)]]} {
        set core "* rx_core comes from the cell netlist"
    }
    set lines [list "* Moipul $name run" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        ".include $root/spice/inductors.spice" \
        $core \
        ".include $root/spice/moipul_afe.spice" \
        $rx_line \
        ".include $root/benches/afe_only.spice" \
        $solver \
        [format ".param tx0=%.6g margin=%g %s" $tx0 $::margin_volts $parameters] \
        ".include $root/benches/frame_drive.spice" \
        [format ".param frame_period=%.6g" $period] \
        ".include $noise_file" \
        [dict get $options supply] \
        [echo_source $frames $tx0 $period] \
        "xrx RFIN PD EN_LNA EN_RX INT STB VTH TRIM0 TRIM1 CLK RST_N DET RX_DATA VDD VSS $model" \
        $control \
        ".end"]
    return "[join $lines \n]\n"
}

set ngspice_command {ngspice -b}

proc run_deck {name text} {
    set deck $::env(SIGNOFF_DIR)/$name.sp
    set log $::env(SIGNOFF_DIR)/$name.log
    write_file $deck $text
    puts "receiver: running $name"
    set here [pwd]
    cd $::env(SIGNOFF_DIR)
    set failed [catch {exec {*}$::ngspice_command $deck >& $log}]
    cd $here
    if {$failed} {
        # name the cause where the log shows one
        if {[file readable $log]} {
            check_log $name [read_file $log]
        }
        fail "ngspice failed on $name, see $log"
    }
    set text [read_file $log]
    check_log $name $text
    return $text
}

proc print_frames {label frames records} {
    set all [linsert $frames 0 {threshold}]
    set k 0
    foreach record $records {
        puts [format "receiver: %s frame %d %-14s det %s AMP_OUT %.4f V, AMP_OUT - VTH %+.1f mV, integral %+.1f mV, cm %.3f V, COMP rise %.3f ns" \
            $label $k [join [lindex $all $k] " "] [dict get $record det] [dict get $record amp] \
            [expr {1e3*([dict get $record amp] - [dict get $record vth])}] \
            [expr {1e3*([dict get $record hold] - [dict get $record start])}] [dict get $record cm] \
            [dict get $record rise]]
        incr k
    }
}

proc bench_options {bench} {
    set options [dict create tx0 5e-9 frame_period $::short_period noisy 1 budget 0 uic 0 \
        supply "vsupply VDD VSS dc {vdd}\nvpd pd_src VSS dc 0"]
    if {$bench eq "frames"} {
        dict set options budget 1
    }
    if {$bench eq "spaced"} {
        # Every enable is low for 983 ns of each period; the counting
        # deck's 1 ns step cap applies there.
        dict set options frame_period $::prf_period
    }
    if {$bench eq "powerup"} {
        # The threshold frame ends 1 us after PD is released at 200 ns.
        dict set options tx0 1.155e-6
        dict set options noisy 0
        dict set options uic 1
        dict set options supply "vsupply VDD VSS dc {vdd} pwl(0 0 100n {vdd})\nvpd pd_src VSS dc 0 pwl(0 0 100n {vdd} 200n {vdd} {200n+edge} 0)"
    }
    return $options
}

proc main {bench} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            fail "$name is not set"
        }
    }
    if {![dict exists $::frame_lists $bench]} {
        fail "unknown bench $bench"
    }
    set root [pwd]
    set frames [dict get $::frame_lists $bench]
    set options [bench_options $bench]
    set tx0 [dict get $options tx0]
    set period [dict get $options frame_period]
    set noisy [dict get $options noisy]
    set seed 1
    if {[info exists ::env(SIGNOFF_SEED)] && [string is integer -strict $::env(SIGNOFF_SEED)]} {
        set seed $::env(SIGNOFF_SEED)
    }
    set count [expr {[llength $frames] + 1}]
    set measure [read_file $root/benches/frame_measure.control]
    set quiet_file $::env(SIGNOFF_DIR)/noise_free.spice
    write_file $quiet_file [noise_sources $frames $tx0 $period {rf 0 squarer 0 threshold 0} $seed]

    # search deck: trim code and noise densities
    set search [read_file $root/benches/search.control]
    set parameters "trim0_code=0 trim1_code=0"
    set netlist [read_file $::env(SIGNOFF_NETLIST)]
    if {![regexp -nocase -line {^\.subckt rx_core\s} $netlist]} {
        append netlist [read_file $root/build/xschem/correlator.spice]
    }
    set ties [hold_ties [hold_nodes $netlist]]
    set log [run_deck search [deck_text $root $bench $frames $options $parameters \
        "$ties\n.control\n$search\n.endc" 0 $quiet_file]]
    set found [search_results $log {trim_code rf_density squarer_density}]
    set code [expr {int([dict get $found trim_code])}]
    puts "trim_code = $code"
    set parameters [format "trim0_code=%d trim1_code=%d" [expr {$code % 2}] [expr {$code / 2}]]

    # budget deck: the frames without noise and without the logic
    set budget [dict get $options budget]
    set budget_frames $frames
    set sample [is_mismatch_sample [read_file $::env(SIGNOFF_HEADER)]]
    if {$budget && $sample} {
        set budget_frames [spread_frames $frames]
        puts "receiver: mismatch sample; the noise-free deck runs [llength $budget_frames] frames after the threshold frame, for the no-echo spread"
    }
    if {$budget} {
        run_deck budget [deck_text $root $bench $budget_frames $options $parameters \
            ".control\noption reltol=$::quiet_reltol\n[frame_setup $budget_frames $tx0 $period 0]\n$measure\n.endc" 0 $quiet_file $::transient_solver]
    }

    # counting deck with the logic
    set densities [dict create rf 0 squarer 0 threshold 0]
    if {$noisy} {
        set densities [dict create rf [dict get $found rf_density] \
            squarer [dict get $found squarer_density] threshold [vth_density]]
        puts "receiver: noise estimates sized from .noise: [dict get $densities rf] V/rtHz at RFIN,\
            [dict get $densities squarer] A/rtHz across CORR, [dict get $densities threshold] V/rtHz at VTH"
    }
    set noise_file $::env(SIGNOFF_DIR)/noise.spice
    write_file $noise_file [noise_sources $frames $tx0 $period $densities $seed]
    # The logic's XSPICE devices hold trtol at 1 in this deck, which follows
    # the tone as closely as reltol 2e-4 does without them: the power-up
    # deck's 5 ns integral moved by 0.9% and took a third less time.
    set control ".control\n[frame_setup $frames $tx0 $period 1]\n"
    if {[dict get $options uic]} {
        set control "[step_grid $count $tx0 $period]\n$control"
        append control "let use_ic = 1\n"
    }
    if {$bench eq "powerup"} {
        append control "save @m.xrx.xafe.xbias.xmn2.msky130_fd_pr__nfet_01v8\[id\]\n"
    }
    append control "$measure\n"
    if {$bench eq "powerup"} {
        append control [read_file $root/benches/powerup.control]
    }
    append control ".endc"
    set log [run_deck $bench [deck_text $root $bench $frames $options $parameters $control 1 \
        $noise_file $::transient_solver]]
    set counted [frame_records $log $count]
    print_frames counted $frames $counted
    set figures [det_counts $frames $counted]
    set latest [comp_rise $counted]
    if {$latest eq {}} {
        puts "receiver: COMP rose in no frame, so no COMP rise time"
    } else {
        dict set figures comp_rise_ns $latest
    }
    if {$bench eq "powerup"} {
        # a DET in the silent frame fails both echo frames
        dict set figures det_frames [expr {[dict get $figures det_false] > 0 ? 0 : [dict get $figures det_echo]}]
    }
    if {$budget && $sample} {
        set quiet_records [frame_records [read_file $::env(SIGNOFF_DIR)/budget.log] [expr {[llength $budget_frames] + 1}]]
        print_frames noise-free $budget_frames $quiet_records
        set figures [dict merge $figures [spread_figure $budget_frames $quiet_records]]
    } elseif {$budget} {
        set quiet_records [frame_records [read_file $::env(SIGNOFF_DIR)/budget.log] $count]
        print_frames noise-free $frames $quiet_records
        set budget_values [budget_figures $frames $quiet_records]
        set figures [dict merge $figures $budget_values \
            [noise_figures $frames $quiet_records $counted $budget_values]]
    }
    foreach line [figure_lines $log] {
        lassign $line name equals value
        dict set figures $name $value
    }
    dict for {name value} $figures {
        puts "$name = $value"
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
