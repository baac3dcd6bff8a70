# Model parameter extraction

proc model_fail {message} {
    return -code error "model: $message"
}

proc require_numbers {what args} {
    foreach value $args {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            model_fail "$what: not a number: $value"
        }
    }
}

proc model_read {path} {
    if {![file readable $path]} {
        model_fail "missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Waveform written by wrdata: time and value columns
proc read_waveform {path} {
    set times {}
    set values {}
    foreach line [split [model_read $path] "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2} {
            model_fail "garbled waveform line in $path: $line"
        }
        lappend times [lindex $line 0]
        lappend values [lindex $line 1]
    }
    return [list $times $values]
}

# Second-order band-pass through the peak and both -3 dB frequencies:
# f0 is their geometric mean and Q is f0 over the bandwidth.
proc lna_resonance {peak f_low f_high} {
    require_numbers "LNA response" $peak $f_low $f_high
    if {$peak <= 0 || $f_low <= 0 || $f_high <= $f_low} {
        model_fail "LNA response: peak $peak, -3 dB at $f_low and $f_high Hz"
    }
    set f0 [expr {sqrt($f_low*$f_high)}]
    return [dict create gain $peak f0 $f0 q [expr {$f0/($f_high - $f_low)}]]
}

# Integrating nodes from their differential admittance Y = G + jwC
proc node_parameters {conductance susceptance frequency} {
    require_numbers "node admittance" $conductance $susceptance $frequency
    if {$conductance <= 0 || $susceptance <= 0 || $frequency <= 0} {
        model_fail "node admittance: G $conductance S, B $susceptance S at $frequency Hz"
    }
    set capacitance [expr {$susceptance/(2*acos(-1)*$frequency)}]
    return [dict create capacitance $capacitance tau [expr {$capacitance/$conductance}]]
}

# amp5t's output with both integrating nodes equal
proc amp_level {amp_op corr_op gain} {
    require_numbers "amp5t level" $amp_op $corr_op $gain
    return [expr {$amp_op - $gain*$corr_op}]
}

# Mean current into the nodes over a window, from C dV/dt = i - G V, where
# G is the nodes' own conductance and any load across them
proc window_current {capacitance conductance v_from v_to seconds v_mean} {
    require_numbers "window current" $capacitance $conductance $v_from $v_to $seconds $v_mean
    if {$seconds <= 0 || $capacitance <= 0 || $conductance <= 0} {
        model_fail "window current: window $seconds s, C $capacitance F, G $conductance S"
    }
    return [expr {$capacitance*($v_to - $v_from)/$seconds + $conductance*$v_mean}]
}

# Mean squarer current over a carrier of amplitude A for
# i = K v^2 / (1 + v^2 / Vs^2):  K Vs^2 (1 - 1/sqrt(1 + A^2/Vs^2))
proc squarer_mean {gain saturation amplitude} {
    set ratio [expr {($amplitude/$saturation)**2}]
    # small ratios lose precision in the difference
    if {$ratio < 1e-6} {
        return [expr {$gain*$amplitude**2/2.0*(1 - 0.75*$ratio)}]
    }
    return [expr {$gain*$saturation**2*(1 - 1/sqrt(1 + $ratio))}]
}

# Conversion gain K and saturation voltage Vs through two tones, each given
# by its mean square tank voltage and its mean current above the baseline.
# Vs comes out at 1 kV (no saturation) when the larger tone gives its full
# square-law current or more.
set no_saturation 1e3

proc squarer_fit {power_small current_small power_large current_large} {
    require_numbers "squarer tones" $power_small $current_small $power_large $current_large
    if {$power_small <= 0 || $power_large <= $power_small} {
        model_fail "squarer tones: mean squares $power_small and $power_large V^2"
    }
    if {$current_small <= 0 || $current_large <= $current_small} {
        model_fail "squarer tones: currents $current_small and $current_large A do not grow with the tone"
    }
    set amplitude_small [expr {sqrt(2*$power_small)}]
    set amplitude_large [expr {sqrt(2*$power_large)}]
    set ratio [expr {$current_large/$current_small}]
    if {$ratio >= $power_large/$power_small} {
        set saturation $::no_saturation
    } else {
        # the current ratio grows with Vs from 1 to the power ratio
        set low [expr {log(1e-4)}]
        set high [expr {log($::no_saturation)}]
        for {set k 0} {$k < 200} {incr k} {
            set middle [expr {($low + $high)/2}]
            set saturation [expr {exp($middle)}]
            set trial [expr {[squarer_mean 1 $saturation $amplitude_large]/[squarer_mean 1 $saturation $amplitude_small]}]
            if {$trial < $ratio} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set saturation [expr {exp(($low + $high)/2)}]
    }
    set gain [expr {$current_small/[squarer_mean 1 $saturation $amplitude_small]}]
    return [dict create gain $gain saturation $saturation]
}

# Envelope of a carrier from the peaks of |v|, as {time value} pairs
proc envelope_peaks {times values} {
    if {[llength $times] != [llength $values] || [llength $times] < 3} {
        model_fail "tank waveform: [llength $times] times and [llength $values] values"
    }
    require_numbers "tank waveform" {*}$times {*}$values
    set peaks {}
    for {set k 1} {$k < [llength $values] - 1} {incr k} {
        set here [expr {abs([lindex $values $k])}]
        if {$here >= abs([lindex $values $k-1]) && $here > abs([lindex $values $k+1])} {
            lappend peaks [list [lindex $times $k] $here]
        }
    }
    return $peaks
}

# LNA wake delay: the envelope first reaches half its settled amplitude at
# t_enable + delay + tau ln 2 for a tank of time constant tau = Q/(pi f0)
# whose input devices conduct after the delay.
proc wake_delay {times values t_enable settled tau} {
    require_numbers "wake" $t_enable $settled $tau
    if {$settled <= 0 || $tau <= 0} {
        model_fail "wake: settled amplitude $settled V, tau $tau s"
    }
    set half [expr {$settled/2.0}]
    set previous {}
    foreach peak [envelope_peaks $times $values] {
        lassign $peak time value
        if {$time > $t_enable && $value >= $half} {
            if {$previous eq {}} {
                set crossing $time
            } else {
                lassign $previous time_before value_before
                set crossing [expr {$time_before + ($half - $value_before)/($value - $value_before)*($time - $time_before)}]
            }
            return [expr {$crossing - $t_enable - $tau*log(2)}]
        }
        if {$time > $t_enable} {
            set previous $peak
        }
    }
    model_fail "wake: the tank envelope never reached half of $settled V"
}

# Hold delay: the loaded nodes, of time constant C/G, fall to half their
# level C/G ln 2 after the squarer's current is steered off
proc hold_delay {fallen edge capacitance conductance} {
    require_numbers "hold delay" $fallen $edge $capacitance $conductance
    if {$capacitance <= 0 || $conductance <= 0 || $fallen <= $edge} {
        model_fail "hold delay: nodes fell at $fallen s for an edge at $edge s"
    }
    return [expr {$fallen - $edge - $capacitance/$conductance*log(2)}]
}

# Hold step: the nodes' voltage after the hold edge less what the model
# gives without a step (the offset current until the hold, then the leak),
# carried back to the hold instant
proc hold_step {v_hold v_late gap delay tau capacitance offset} {
    require_numbers "hold step" $v_hold $v_late $gap $delay $tau $capacitance $offset
    if {$gap <= $delay || $delay < 0 || $tau <= 0 || $capacitance <= 0} {
        model_fail "hold step: gap $gap s, delay $delay s, tau $tau s, C $capacitance F"
    }
    set before [expr {exp(-$delay/$tau)}]
    set at_hold [expr {$v_hold*$before + $offset*$tau/$capacitance*(1 - $before)}]
    set after [expr {exp(-($gap - $delay)/$tau)}]
    return [expr {($v_late - $at_hold*$after)/$after}]
}

# Offset current that takes the leaky nodes from v_start to v_hold over the
# window: v_hold = v_start e^(-T/tau) + I tau/C (1 - e^(-T/tau))
proc offset_current {v_start v_hold window tau capacitance} {
    require_numbers "offset" $v_start $v_hold $window $tau $capacitance
    if {$window <= 0 || $tau <= 0 || $capacitance <= 0} {
        model_fail "offset: window $window s, tau $tau s, C $capacitance F"
    }
    set decay [expr {exp(-$window/$tau)}]
    return [expr {$capacitance/$tau*($v_hold - $v_start*$decay)/(1 - $decay)}]
}

# Deviation at AMP_OUT of white current noise of one-sided density S
# integrated over the window on the leaky nodes:
#   sigma = |A| S/C sqrt(tau/4 (1 - e^(-2T/tau)))
proc decision_noise {density capacitance tau window gain} {
    require_numbers "noise" $density $capacitance $tau $window $gain
    if {$density <= 0 || $capacitance <= 0 || $tau <= 0 || $window <= 0} {
        model_fail "noise: density $density, C $capacitance F, tau $tau s, window $window s"
    }
    return [expr {abs($gain)*$density/$capacitance*sqrt($tau/4.0*(1 - exp(-2*$window/$tau)))}]
}

# Signed error of the model against the transistors, percent
proc agreement_pct {model transistors} {
    require_numbers "agreement" $model $transistors
    if {$transistors == 0} {
        model_fail "agreement: the transistor integral is zero"
    }
    return [expr {100.0*($model - $transistors)/$transistors}]
}

# Frame lines of the model testbench, as dicts
proc model_frames {log count} {
    set frames {}
    foreach line [split $log "\n"] {
        set line [string trim $line]
        if {![string match "frame *" $line]} {
            continue
        }
        if {![regexp {^frame (\d+) kind (\w+) start (\S+) hold (\S+) amp (\S+) vth (\S+) det ([01])$} $line \
                -> index kind start hold amp vth det]} {
            model_fail "garbled model frame line: $line"
        }
        require_numbers "model frame $index" $start $hold $amp $vth
        lappend frames [dict create index $index kind $kind start $start hold $hold amp $amp vth $vth det $det]
    }
    if {[llength $frames] != $count} {
        model_fail "expected $count model frames, found [llength $frames]"
    }
    set k 0
    foreach frame $frames {
        if {[dict get $frame index] != $k} {
            model_fail "model frames out of order"
        }
        incr k
    }
    return $frames
}

# Parameter names of the model, in the order of the include file
set model_parameter_names {
    LNA_GAIN_CODE0 LNA_GAIN_CODE1 LNA_GAIN_CODE2 LNA_GAIN_CODE3
    LNA_F0_CODE0 LNA_F0_CODE1 LNA_F0_CODE2 LNA_F0_CODE3
    LNA_Q_CODE0 LNA_Q_CODE1 LNA_Q_CODE2 LNA_Q_CODE3
    LNA_WAKE_DELAY SQUARER_GAIN SQUARER_SATURATION SQUARER_OFFSET
    CORR_START CORR_CAPACITANCE CORR_LEAK_TAU HOLD_DELAY HOLD_STEP
    AMP_GAIN AMP_BANDWIDTH AMP_LEVEL AMP_LOW AMP_HIGH
    COMP_OFFSET COMP_DECISION_TIME DECISION_NOISE
}

# Text of the include file; the trim code is the receiver benches' choice,
# for a testbench to drive on TRIM1 and TRIM0
proc parameter_text {parameters trim_code title} {
    if {![string is integer -strict $trim_code] || $trim_code < 0 || $trim_code > 3} {
        model_fail "trim code $trim_code"
    }
    set lines [list "// $title" "localparam int BEST_TRIM_CODE = $trim_code;"]
    foreach name $::model_parameter_names {
        if {![dict exists $parameters $name]} {
            model_fail "no value for $name"
        }
        set value [dict get $parameters $name]
        require_numbers $name $value
        lappend lines [format "localparam real %s = %.6e;" $name $value]
    }
    return "[join $lines \n]\n"
}

# Values of an include file, as a dict
proc read_parameters {text} {
    set parameters [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^localparam (?:real|int) (\w+) = (\S+);$} [string trim $line] -> name value]} {
            require_numbers $name $value
            dict set parameters $name $value
        }
    }
    if {![dict exists $parameters BEST_TRIM_CODE]} {
        model_fail "parameter file has no BEST_TRIM_CODE"
    }
    foreach name $::model_parameter_names {
        if {![dict exists $parameters $name]} {
            model_fail "parameter file has no $name"
        }
    }
    return $parameters
}
