#!/usr/bin/env tclsh
# Model records

set model_folder [file dirname [file normalize [info script]]]
set root [file dirname $model_folder]
source $root/benches/receiver.tcl
source $model_folder/extract.tcl

set corners {tt ss_hot ss_cold ff_cold}
set levels_dbm {-30 -32.5 -35 -37.5 -40 -42.5 -45 -47.5 -50 -52.5 -55}
set delays_ns {2 2.5 3 3.5 4 4.5 5 5.5 6 6.5 7 7.5 8}
set part_count 200
set part_seed 1
set window_seconds 6e-9
set work [file join $root build model_records]
set default_runs [file join $root build signoff moipul.sim.model spec model]

# Source EMF of a pulse whose peak power at a matched input is the level
proc emf_for {dbm} {
    return [expr {2*sqrt(2*50*10**(($dbm - 30)/10.0))}]
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Compile the model with one parameter file and run it on a frame list
proc run_model {name parameter_file frames trim arguments} {
    set image [file join $::work $name.vvp]
    set list_file [file join $::work $name.txt]
    write_text $list_file [join $frames \n]\n
    if {[catch {exec iverilog -g2012 -o $image [format {-DMOIPUL_MODEL_PARAMETERS="%s"} $parameter_file] \
            $::root/model/moipul_model.sv $::root/model/moipul_model_tb.sv $::root/rtl/moipul_logic.sv} message]} {
        model_fail "Icarus did not compile the model for $name: $message"
    }
    if {[catch {exec vvp -n $image +frames=$list_file +trim=$trim {*}$arguments} output]} {
        model_fail "the model run $name failed: $output"
    }
    set count [llength [lsearch -all -regexp $frames {^(trim|frame) }]]
    return [model_frames $output $count]
}

proc parameter_path {runs corner} {
    set path [file join $runs $corner model_parameters.svh]
    if {![file readable $path]} {
        model_fail "no model parameters at $path; run the model bench at $corner first"
    }
    return $path
}

proc margin_mv {frame} {
    return [expr {1e3*([dict get $frame amp] - [dict get $frame vth])}]
}

# AMP_OUT - VTH of the transistor echo frame that the model bench ran at the
# corner (-40 dBm at 5 ns, noise-free), whose VTH is trimmed as the model's
proc transistor_margin {runs corner} {
    set records [frame_records [model_read [file join $runs $corner model_frames.log]] 2]
    return [margin_mv [lindex $records 1]]
}

# Lowest of the levels that gave DET at every delay of the window
proc weakest_level {levels} {
    if {[llength $levels] == 0} {
        return none
    }
    return [tcl::mathfunc::min {*}$levels]
}

# Detection against level and delay at each corner, without decision noise
proc detection_map {runs} {
    set rows {}
    set summary {}
    set tables {}
    foreach corner $::corners {
        puts "records: detection map at $corner"
        set path [parameter_path $runs $corner]
        set parameters [read_parameters [model_read $path]]
        set trim [dict get $parameters BEST_TRIM_CODE]
        set frames [list "trim $::margin_volts" "frame 0 0 0"]
        foreach level $::levels_dbm {
            foreach delay $::delays_ns {
                lappend frames [format "frame %.6e %g 0" [emf_for $level] $delay]
            }
        }
        set results [run_model map_$corner $path $frames $trim {}]
        set quiet [lindex $results 1]
        set k 2
        set table [list "| level (dBm) | [join [lmap delay $::delays_ns {format "%.1f ns" $delay}] " | "] |" \
            "|---|[string repeat ---| [llength $::delays_ns]]"]
        set misses 0
        set full {}
        foreach level $::levels_dbm {
            set cells {}
            set window_hits 0
            set window_points 0
            foreach delay $::delays_ns {
                set frame [lindex $results $k]
                incr k
                set margin [margin_mv $frame]
                set det [dict get $frame det]
                if {$level == -40 && $delay == 5} {
                    set reference $margin
                }
                lappend rows [list $corner $level $delay [format %.2f $margin] $det]
                lappend cells [expr {$det ? [format "%+.0f" $margin] : [format "(%+.0f)" $margin]}]
                incr misses [expr {!$det}]
                if {$delay >= 3 && $delay <= 7} {
                    incr window_points
                    incr window_hits $det
                }
            }
            if {$window_hits == $window_points} {
                lappend full $level
            }
            lappend table "| $level | [join $cells " | "] |"
        }
        set weakest [weakest_level $full]
        lappend summary [format "| %s | %d | %.3f | %.3f | %.1f | %+.0f | %+.0f | %+.0f | %s | %d of %d |" \
            $corner $trim [dict get $quiet amp] [dict get $quiet vth] \
            [expr {1e3*[dict get $parameters DECISION_NOISE]}] [margin_mv $quiet] \
            $reference [transistor_margin $runs $corner] \
            [expr {$weakest eq "none" ? "none" : "$weakest dBm"}] \
            $misses [expr {[llength $::levels_dbm]*[llength $::delays_ns]}]]
        lappend rows [list $corner none none [format %.2f [margin_mv $quiet]] [dict get $quiet det]]
        lappend tables "### $corner" "" {*}$table ""
    }
    return [list $rows $summary $tables]
}

# Run folder as the records name it, from the project's root
proc runs_text {runs} {
    set prefix [string cat $::root /]
    if {[string first $prefix $runs] == 0} {
        return [string range $runs [string length $prefix] end]
    }
    return $runs
}

# The sign-off command that made the run folders, with the folder given
# when it is not signoff's own
proc runs_command {runs arguments} {
    set command "signoff sim signoff/moipul.toml model $arguments"
    if {$runs ne $::default_runs} {
        append command " --out [runs_text [file dirname [file dirname $runs]]]"
    }
    return $command
}

proc write_map {runs} {
    lassign [detection_map $runs] rows summary tables
    set csv [file join $::work detection.csv]
    write_text $csv "corner,level_dbm,delay_ns,margin_mv,det\n[join [lmap row $rows {join $row ,}] \n]\n"
    set lines [list "# Detection map from the model" "" \
        "Made by \`[runs_command $runs {--corner tt,ss_hot,ss_cold,ff_cold}]\` and then \`tclsh model/records.tcl map[expr {$runs eq $::default_runs ? {} : " [runs_text $runs]"}]\`, which runs the receiver's real-number model (\`model/moipul_model.sv\`) with the parameters that the model bench took from the block runs at each corner. The figures come from the model, not from the transistors." "" \
        "Each corner runs a threshold frame first, with no input: VTH is set to the no-echo AMP_OUT at the latch instant (11.0 ns after transmit) plus the receivers' margin of [format %.1f $::margin_volts] V, as the receiver benches set it. A frame with no input follows, then one frame for each level and echo delay, with a carrier phase of 0. The level is the peak power of the 2 ns triangular pulse at a matched input. The decision noise is left out, so every cell is one noise-free decision. The noise estimate of each corner (the squarer's output noise over the window, from .noise) is given in the summary for comparison with the margins." "" \
        "## Summary" "" \
        "| corner | trim code | no-echo AMP_OUT (V) | VTH (V) | decision noise estimate (mV) | no input: AMP_OUT - VTH (mV) | -40 dBm at 5 ns: AMP_OUT - VTH (mV) | the same on transistors (mV) | weakest level with DET at every delay from 3 to 7 ns | cells without DET |" \
        "|---|---|---|---|---|---|---|---|---|---|" {*}$summary "" \
        "The transistor column comes from the model bench's own noise-free transistor frames at the corner (the extracted core with the schematic amp5t, strongarm and bias_gen), whose threshold is trimmed in the same way, and shows how far the model's decision follows the circuit's." "" \
        "## AMP_OUT - VTH at the latch instant (mV)" "" \
        "A cell in parentheses gave no DET (a miss, or the expected silence where the echo falls outside the 3 to 9 ns window). The others gave DET." "" \
        {*}$tables \
        "!\[Detection map\](model_detection.png)"]
    write_text [file join $::root doc model_detection.md] "[join $lines \n]\n"
    exec python3 $::model_folder/plot_records.py map $csv [file join $::root doc model_detection.png]
    puts "records: wrote doc/model_detection.md and doc/model_detection.png"
}

# Standard normal deviate from Tcl's seeded generator (Box-Muller)
proc normal_draw {} {
    set u [expr {rand()}]
    while {$u <= 0.0} {
        set u [expr {rand()}]
    }
    return [expr {sqrt(-2.0*log($u))*cos(2.0*acos(-1)*rand())}]
}

proc spread {values} {
    set centre [expr {[tcl::mathop::+ {*}$values]/double([llength $values])}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $centre)**2}]
    }
    return [list $centre [expr {sqrt($sum/([llength $values] - 1))}]]
}

# Yield of parts drawn from the spread of the mismatch samples. Each sample
# gives the residual at INT's rise and the level that its nodes reach at
# 9 ns in a frame with no input; a part's offset current is the one that
# takes the typical part's nodes between the two.
proc window_end {parameters} {
    set tau [dict get $parameters CORR_LEAK_TAU]
    set decay [expr {exp(-$::window_seconds/$tau)}]
    return [expr {[dict get $parameters CORR_START]*$decay + [dict get $parameters SQUARER_OFFSET]*$tau
        /[dict get $parameters CORR_CAPACITANCE]*(1 - $decay)}]
}

# The agreement figure that the model bench printed for a run
proc run_agreement {folder} {
    set path [file join $folder command.log]
    if {[file readable $path] && [regexp -line {^corr_error_signed_pct = (\S+)$} [model_read $path] -> value]} {
        return $value
    }
    return {}
}

proc yield_record {runs} {
    set nominal_path [parameter_path $runs tt]
    set nominal [read_parameters [model_read $nominal_path]]
    set samples {}
    set missing {}
    foreach folder [lsort -dictionary [glob -nocomplain -directory $runs -type d tt_sample_*]] {
        set path [file join $folder model_parameters.svh]
        if {[file readable $path]} {
            set values [read_parameters [model_read $path]]
            dict set values WINDOW_END [window_end $values]
            dict set values AGREEMENT [run_agreement $folder]
            lappend samples [list [file tail $folder] $values]
        } else {
            lappend missing [file tail $folder]
        }
    }
    if {[llength $samples] < 4} {
        model_fail "[llength $samples] mismatch samples with model parameters under $runs; at least 4 are needed"
    }

    # residual and window end drawn together, with the samples' covariance
    set starts [lmap sample $samples {dict get [lindex $sample 1] CORR_START}]
    set ends [lmap sample $samples {dict get [lindex $sample 1] WINDOW_END}]
    lassign [spread $starts] start_mean start_deviation
    lassign [spread $ends] end_mean end_deviation
    set covariance 0.0
    foreach start $starts end $ends {
        set covariance [expr {$covariance + ($start - $start_mean)*($end - $end_mean)}]
    }
    set correlation [expr {$covariance/([llength $starts] - 1)/($start_deviation*$end_deviation)}]
    lassign [spread [lmap sample $samples {dict get [lindex $sample 1] COMP_OFFSET}]] comp_mean comp_deviation
    set statistics [dict create CORR_START [list $start_mean $start_deviation] \
        WINDOW_END [list $end_mean $end_deviation] COMP_OFFSET [list $comp_mean $comp_deviation] \
        correlation $correlation]

    # parts, as shifts from the typical part
    expr {srand($::part_seed)}
    set tau [dict get $nominal CORR_LEAK_TAU]
    set capacitance [dict get $nominal CORR_CAPACITANCE]
    set frames {}
    set parts {}
    set emf [dict get $::emf_volts echo]
    set strong [dict get $::emf_volts strong]
    for {set part 0} {$part < $::part_count} {incr part} {
        set first [normal_draw]
        set second [expr {$correlation*$first + sqrt(1 - $correlation**2)*[normal_draw]}]
        set start [expr {$start_mean + $start_deviation*$first}]
        set end [expr {$end_mean + $end_deviation*$second}]
        set offset [offset_current $start $end $::window_seconds $tau $capacitance]
        set comparator [expr {$comp_mean + $comp_deviation*[normal_draw]}]
        lappend parts [dict create SQUARER_OFFSET $offset CORR_START $start WINDOW_END $end COMP_OFFSET $comparator]
        lappend frames [format "part %.6e %.6e %.6e" \
            [expr {$offset - [dict get $nominal SQUARER_OFFSET]}] \
            [expr {$start - [dict get $nominal CORR_START]}] \
            [expr {$comparator - [dict get $nominal COMP_OFFSET]}]] \
            "trim $::margin_volts" "frame 0 0 0" \
            "frame $emf 3 0" "frame $emf 5 0" "frame $emf 7 0" \
            "frame $strong 0 0" "frame $strong 10 0"
    }
    puts "records: running $::part_count parts with the decision noise estimate"
    set results [run_model yield $nominal_path $frames [dict get $nominal BEST_TRIM_CODE] \
        [list +decision_noise +noise_seed=$::part_seed]]
    return [list $nominal $samples $missing $statistics $parts $results]
}

# A part's frames in order: threshold, no input, echoes at 3, 5 and 7 ns,
# strong echoes at 0 and 10 ns. Returns the no-echo level, the echoes with
# DET, the other frames with DET and whether the part passes.
proc part_outcome {frames} {
    if {[llength $frames] != 7} {
        model_fail "a part needs 7 frames, not [llength $frames]"
    }
    set echoes 0
    foreach index {2 3 4} {
        incr echoes [dict get [lindex $frames $index] det]
    }
    set false 0
    foreach index {1 5 6} {
        incr false [dict get [lindex $frames $index] det]
    }
    return [list [dict get [lindex $frames 0] amp] $echoes $false [expr {$echoes == 3 && $false == 0}]]
}

proc write_yield {runs} {
    lassign [yield_record $runs] nominal samples missing statistics parts results
    set rows {}
    set failing {}
    set good 0
    set missed_parts 0
    set false_parts 0
    set k 0
    set part 0
    foreach values $parts {
        lassign [part_outcome [lrange $results $k [expr {$k + 6}]]] level echoes false pass
        incr k 7
        incr part
        incr good $pass
        incr missed_parts [expr {$echoes < 3}]
        incr false_parts [expr {$false > 0}]
        set row [list $part [format %.4f [expr {1e6*[dict get $values SQUARER_OFFSET]}]] \
            [format %.3f [expr {1e3*[dict get $values CORR_START]}]] \
            [format %.3f [expr {1e3*[dict get $values WINDOW_END]}]] \
            [format %.3f [expr {1e3*[dict get $values COMP_OFFSET]}]] [format %.4f $level] $echoes $false $pass]
        lappend rows $row
        if {!$pass} {
            lappend failing "| [join $row " | "] |"
        }
    }
    set csv [file join $::work yield.csv]
    write_text $csv "part,offset_ua,start_mv,end_mv,comparator_mv,level_v,echoes,false,pass\n[join [lmap row $rows {join $row ,}] \n]\n"

    set sample_rows {}
    foreach sample $samples {
        lassign $sample name values
        set agreement [dict get $values AGREEMENT]
        lappend sample_rows [format "| %s | %.2f | %.2f | %.3f | %.2f | %.2f | %s |" $name \
            [expr {1e3*[dict get $values CORR_START]}] [expr {1e3*[dict get $values WINDOW_END]}] \
            [expr {1e6*[dict get $values SQUARER_OFFSET]}] [expr {1e9*[dict get $values CORR_LEAK_TAU]}] \
            [expr {1e3*[dict get $values COMP_OFFSET]}] [expr {$agreement eq {} ? "not printed" : "$agreement %"}]]
    }
    set spread_rows {}
    foreach {name label} {CORR_START "residual at INT's rise (mV)" WINDOW_END "no-echo level at 9 ns (mV)"
            COMP_OFFSET "comparator offset (mV)"} {
        lassign [dict get $statistics $name] centre deviation
        set typical [expr {$name eq "WINDOW_END" ? [window_end $nominal] : [dict get $nominal $name]}]
        lappend spread_rows [format "| %s | %.2f | %.2f | %.2f |" $label [expr {1e3*$typical}] \
            [expr {1e3*$centre}] [expr {1e3*$deviation}]]
    }
    set levels [lmap row $rows {lindex $row 5}]
    set missing_text [expr {[llength $missing] ? "The model bench failed on [join $missing {, }] and gave no parameters there, so the spread leaves it out (see its command.log in the run folder)." : "Every sample gave its parameters."}]
    set lines [list "# Yield of drawn parts from the model" "" \
        "Made by \`[runs_command $runs {--corner tt --samples 8}]\` and then \`tclsh model/records.tcl yield[expr {$runs eq $::default_runs ? {} : " [runs_text $runs]"}]\`, which runs the receiver's real-number model (\`model/moipul_model.sv\`) with the model bench's parameters. The figures come from the model, not from the transistors." "" \
        "The model bench's runs of the mismatch samples give each sample's residual on the integrating nodes at INT's rise, the level that its nodes reach at 9 ns in a frame with no input, and the comparator's offset. $::part_count parts are drawn (seed $::part_seed) from normal distributions with the mean and deviation of those samples, the residual and the 9 ns level together with their correlation ([format %.2f [dict get $statistics correlation]]) and the comparator offset on its own. Each part's offset current is the one that takes the typical part's nodes from its residual to its 9 ns level, and every other parameter is the typical part's. The spread of the nodes' leak over the samples is not drawn." "" \
        "Each part runs a threshold frame with no input (VTH is the no-echo AMP_OUT at the latch instant plus [format %.1f $::margin_volts] V, as in the receiver benches), then a frame with no input, -40 dBm echoes at 3, 5 and 7 ns, and -20 dBm echoes at 0 and 10 ns, outside the window. The decision noise estimate of the typical part ([format %.1f [expr {1e3*[dict get $nominal DECISION_NOISE]}]] mV at AMP_OUT, the squarer's output noise over the window from .noise) is drawn at each decision with a fixed seed. A part passes with DET on the three echoes and on none of the other three frames." "" \
        "## Result" "" \
        "| parts | pass | miss an echo | give a false DET | no-echo AMP_OUT, lowest (V) | highest (V) |" \
        "|---|---|---|---|---|---|" \
        [format "| %d | %d | %d | %d | %.3f | %.3f |" $::part_count $good $missed_parts $false_parts \
            [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels]] "" \
        "## Spread drawn from" "" \
        "| quantity | typical part | mean of the samples | deviation of the samples |" "|---|---|---|---|" \
        {*}$spread_rows "" \
        "The samples' own figures follow. The last column is the model bench's agreement figure for the sample, the model's echo integral against the transistors' on the sample's own echo frame: where the nodes start far apart the model does not follow the transistors, so the parts drawn there are indicative only." "" \
        "| sample | residual (mV) | level at 9 ns (mV) | offset current (uA) | leak time constant (ns) | comparator offset (mV) | model against transistors |" \
        "|---|---|---|---|---|---|---|" \
        {*}$sample_rows "" $missing_text "" \
        "## Parts that fail" ""]
    if {[llength $failing]} {
        lappend lines "| part | offset current (uA) | residual (mV) | level at 9 ns (mV) | comparator offset (mV) | no-echo AMP_OUT (V) | echoes with DET | false DET | pass |" \
            "|---|---|---|---|---|---|---|---|---|" {*}$failing
    } else {
        lappend lines "None."
    }
    lappend lines "" "!\[Yield\](model_yield.png)"
    write_text [file join $::root doc model_yield.md] "[join $lines \n]\n"
    exec python3 $::model_folder/plot_records.py yield $csv [file join $::root doc model_yield.png]
    puts "records: wrote doc/model_yield.md and doc/model_yield.png ($good of $::part_count parts pass)"
}

if {[info exists argv0] && [file tail $argv0] eq "records.tcl"} {
    if {[llength $argv] < 1 || [llength $argv] > 2 || [lindex $argv 0] ni {map yield}} {
        puts stderr "usage: records.tcl map|yield \[RUNS\]"
        exit 2
    }
    set runs [expr {[llength $argv] == 2 ? [file normalize [lindex $argv 1]] : $default_runs}]
    file mkdir $work
    if {[catch {
        if {[lindex $argv 0] eq "map"} {
            write_map $runs
        } else {
            write_yield $runs
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
