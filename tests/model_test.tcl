#!/usr/bin/env tclsh
# Model bench tests

set root [file dirname [file dirname [file normalize [info script]]]]
# Both source the receiver runner; the bench's main is the one kept.
source $root/model/records.tcl
source $root/benches/model.tcl

source $root/tests/harness.tcl

proc relative {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance*abs($expected)}]
}

set pi [expr {acos(-1)}]

puts "tests: LNA resonance"
# -3 dB frequencies of a band-pass at 4 GHz with a Q of 4
set f0 4e9
set q 4.0
set half_width [expr {$f0/(2*$q)}]
set centre [expr {$f0*sqrt(1 + 1/(4*$q*$q))}]
set lna [lna_resonance 35.0 [expr {$centre - $half_width}] [expr {$centre + $half_width}]]
check "resonance gives f0" {[relative [dict get $lna f0] $f0 1e-9]}
check "resonance gives Q" {[relative [dict get $lna q] $q 1e-9]}
check "resonance keeps the peak gain" {[dict get $lna gain] == 35.0}
refuses "swapped -3 dB frequencies fail" "*LNA response*" {lna_resonance 35.0 4.5e9 3.5e9}
refuses "a missing -3 dB frequency fails" "*LNA response*" {lna_resonance 35.0 -1 4.5e9}
refuses "a garbled peak fails" "*not a number*" {lna_resonance &peak 3.5e9 4.5e9}

puts "tests: integrating nodes"
set nodes [node_parameters 1e-6 [expr {2*$pi*1e8*50e-15}] 1e8]
check "admittance gives the capacitance" {[relative [dict get $nodes capacitance] 50e-15 1e-9]}
check "admittance gives the time constant" {[relative [dict get $nodes tau] 50e-9 1e-9]}
refuses "a negative conductance fails" "*node admittance*" {node_parameters -1e-6 3e-5 1e8}
refuses "a failed measurement fails" "*node admittance*" {node_parameters 1e-6 -1 1e8}
check "the level is taken back along the gain" {[relative [amp_level 0.9 0.01 10.0] 0.8 1e-12]}
check "a negative corr moves the level up" {[relative [amp_level 0.9 -0.01 10.0] 1.0 1e-12]}

puts "tests: window currents"
check "a window current has its charge and leak terms" \
    {[relative [window_current 50e-15 1e-6 0.0 0.1 1e-9 0.05] [expr {5e-6 + 5e-8}] 1e-12]}
check "a falling window gives a negative current" \
    {[window_current 50e-15 1e-6 0.1 0.0 1e-9 0.05] < 0}
refuses "an empty window fails" "*window current*" {window_current 50e-15 1e-6 0 0.1 0 0.05}

puts "tests: squarer"
check "the small-tone branch meets the exact one" \
    {[relative [squarer_mean 1e-3 0.15 [expr {0.15*sqrt(1e-6)}]] [expr {1e-3*0.15**2*(1 - 1/sqrt(1 + 1e-6))}] 1e-6]}
check "a tone well under Vs gives K A^2 / 2" {[relative [squarer_mean 2e-3 1e3 0.1] 1e-5 1e-6]}
set small_amplitude 0.05
set large_amplitude 0.10
set small_current [squarer_mean 1e-3 0.15 $small_amplitude]
set large_current [squarer_mean 1e-3 0.15 $large_amplitude]
set fit [squarer_fit [expr {$small_amplitude**2/2}] $small_current [expr {$large_amplitude**2/2}] $large_current]
check "the fit gives K back" {[relative [dict get $fit gain] 1e-3 1e-6]}
check "the fit gives Vs back" {[relative [dict get $fit saturation] 0.15 1e-6]}
set fit [squarer_fit 1e-3 1e-6 4e-3 4e-6]
check "a square law gives no saturation" {[dict get $fit saturation] == $no_saturation}
check "a square law keeps its K" {[relative [dict get $fit gain] 1e-3 1e-6]}
refuses "tones given large first fail" "*squarer tones*" {
    squarer_fit [expr {$large_amplitude**2/2}] $large_current [expr {$small_amplitude**2/2}] $small_current
}
refuses "a current that does not grow with the tone fails" "*do not grow*" {squarer_fit 1e-3 2e-6 4e-3 1e-6}
refuses "a negative current fails" "*do not grow*" {squarer_fit 1e-3 -1e-6 4e-3 1e-6}

puts "tests: wake-up"
# Tank envelope rising after a 0.1 ns delay with a 0.3 ns time constant
proc ring_up {t_enable delay tau amplitude} {
    set times {}
    set values {}
    for {set k 0} {$k < 800} {incr k} {
        set time [expr {$k*2.5e-12}]
        set on [expr {$time - $t_enable - $delay}]
        set envelope [expr {$on > 0 ? $amplitude*(1 - exp(-$on/$tau)) : 0.0}]
        lappend times $time
        lappend values [expr {$envelope*sin(2*acos(-1)*4e9*$time + 0.3)}]
    }
    return [list $times $values]
}
lassign [ring_up 0.3e-9 0.1e-9 0.3e-9 0.05] times values
set delay [wake_delay $times $values 0.3e-9 0.05 0.3e-9]
check "the wake delay comes back within 10 ps" {abs($delay - 0.1e-9) < 10e-12}
lassign [ring_up 0.3e-9 0.25e-9 0.3e-9 0.05] times values
check "a later wake-up gives a longer delay" {abs([wake_delay $times $values 0.3e-9 0.05 0.3e-9] - 0.25e-9) < 10e-12}
check "a peak before the enable edge is ignored" {abs([wake_delay [linsert $times 0 -1e-9 -0.9e-9 -0.8e-9] \
    [linsert $values 0 0 1.0 0] 0.3e-9 0.05 0.3e-9] - 0.25e-9) < 10e-12}
refuses "an envelope that never reaches half fails" "*never reached half*" {wake_delay $times $values 0.3e-9 0.2 0.3e-9}
refuses "a waveform with missing values fails" "*tank waveform*" {wake_delay $times [lrange $values 1 end] 0.3e-9 0.05 0.3e-9}
refuses "a garbled waveform fails" "*not a number*" {wake_delay {0 1e-12 2e-12} {0 x 0} 0 0.05 0.3e-9}

puts "tests: hold"
set resistance_capacitance [expr {60e-15/(1/2e3 + 7e-6)}]
set fallen [expr {7.5e-9 + 0.3e-9 + $resistance_capacitance*log(2)}]
check "the hold delay comes back" {[relative [hold_delay $fallen 7.5e-9 60e-15 [expr {1/2e3 + 7e-6}]] 0.3e-9 1e-9]}
refuses "nodes that fell before the edge fail" "*hold delay*" {hold_delay 7.4e-9 7.5e-9 60e-15 5e-4}
# Model of the hold: offset current to the hold, a step, then the leak
proc held {v_hold offset delay step gap tau capacitance} {
    set before [expr {exp(-$delay/$tau)}]
    set at_hold [expr {$v_hold*$before + $offset*$tau/$capacitance*(1 - $before) + $step}]
    return [expr {$at_hold*exp(-($gap - $delay)/$tau)}]
}
set late [held 0.02 0.1e-6 0.3e-9 -0.01 0.9e-9 8e-9 60e-15]
check "a negative hold step comes back" {[relative [hold_step 0.02 $late 0.9e-9 0.3e-9 8e-9 60e-15 0.1e-6] -0.01 1e-9]}
set late [held 0.02 -0.1e-6 0.3e-9 0.004 0.9e-9 8e-9 60e-15]
check "a positive hold step comes back" {[relative [hold_step 0.02 $late 0.9e-9 0.3e-9 8e-9 60e-15 -0.1e-6] 0.004 1e-9]}
refuses "a reading before the hold fails" "*hold step*" {hold_step 0.02 0.01 0.2e-9 0.3e-9 8e-9 60e-15 0}

puts "tests: offset current"
proc leaky {v_start current window tau capacitance} {
    set decay [expr {exp(-$window/$tau)}]
    return [expr {$v_start*$decay + $current*$tau/$capacitance*(1 - $decay)}]
}
check "a positive offset current comes back" \
    {[relative [offset_current 0.009 [leaky 0.009 0.4e-6 6e-9 8e-9 60e-15] 6e-9 8e-9 60e-15] 0.4e-6 1e-9]}
check "a negative offset current comes back" \
    {[relative [offset_current 0.009 [leaky 0.009 -0.05e-6 6e-9 8e-9 60e-15] 6e-9 8e-9 60e-15] -0.05e-6 1e-9]}
check "the leak alone gives no offset current" \
    {abs([offset_current 0.009 [leaky 0.009 0 6e-9 8e-9 60e-15] 6e-9 8e-9 60e-15]) < 1e-15}
refuses "a garbled reading fails" "*not a number*" {offset_current -1 {} 6e-9 8e-9 60e-15}

puts "tests: decision noise"
# Without leak, white noise of density S integrates to S/C sqrt(T/2)
set slow [decision_noise 3e-12 60e-15 1e3 6e-9 10.0]
check "a slow leak gives the plain integral" {[relative $slow [expr {10*3e-12/60e-15*sqrt(3e-9)}] 1e-5]}
check "a fast leak gives less" {[decision_noise 3e-12 60e-15 3e-9 6e-9 10.0] < $slow}
check "a negative gain gives the same deviation" \
    {[relative [decision_noise 3e-12 60e-15 8e-9 6e-9 -10.0] [decision_noise 3e-12 60e-15 8e-9 6e-9 10.0] 1e-12]}
refuses "a missing density fails" "*noise*" {decision_noise -1 60e-15 8e-9 6e-9 10.0}

puts "tests: agreement"
check "a model 10% high gives +10" {[relative [agreement_pct 0.033 0.030] 10.0 1e-9]}
check "a model 10% low gives -10" {[relative [agreement_pct 0.027 0.030] -10.0 1e-9]}
check "a negative transistor integral keeps the sign of the error" {[agreement_pct -0.033 -0.030] > 0}
refuses "a zero transistor integral fails" "*zero*" {agreement_pct 0.03 0}
refuses "a missing model integral fails" "*not a number*" {agreement_pct {} 0.03}

puts "tests: model frames"
set log "frame 0 kind echo start 9.1e-03 hold 1.2e-03 amp 9.0e-01 vth 9.0e-01 det 0\nframe 1 kind echo start 9.7e-03 hold 4.2e-02 amp 1.1e+00 vth 9.0e-01 det 1\nframes done 2\n"
set frames [model_frames $log 2]
check "model frames read the integral" {[relative [expr {[dict get [lindex $frames 1] hold] - [dict get [lindex $frames 1] start]}] 0.0323 1e-9]}
check "model frames read DET" {[dict get [lindex $frames 1] det] == 1 && [dict get [lindex $frames 0] det] == 0}
refuses "a missing frame fails" "*expected 3 model frames*" {model_frames $log 3}
refuses "a garbled frame fails" "*not a number: x" {model_frames "frame 0 kind echo start x hold 1 amp 1 vth 1 det 0\n" 1}
refuses "frames out of order fail" "*out of order*" {model_frames "[lindex [split $log \n] 1]\n[lindex [split $log \n] 0]\n" 2}
refuses "a NaN reading fails" "*not a number*" {model_frames "frame 0 kind echo start nan hold 1 amp 1 vth 1 det 0\n" 1}

puts "tests: parameter file"
set parameters [dict create]
set k 0
foreach name $model_parameter_names {
    dict set parameters $name [expr {1.5e-3*[incr k]}]
}
set text [parameter_text $parameters 2 "test parameters"]
check "the parameter file starts with its title" {[string match "// test parameters\n*" $text]}
set back [read_parameters $text]
check "every parameter comes back" {[dict size $back] == [llength $model_parameter_names] + 1}
check "the trim code comes back" {[dict get $back BEST_TRIM_CODE] == 2}
refuses "a trim code out of range fails" "*trim code 4*" {parameter_text $parameters 4 "test"}
check "a parameter keeps its value" {[relative [dict get $back CORR_LEAK_TAU] [dict get $parameters CORR_LEAK_TAU] 1e-6]}
refuses "a parameter file without a value fails" "*no value for SQUARER_GAIN*" {
    parameter_text [dict remove $parameters SQUARER_GAIN] 1 "test"
}
refuses "reading a file without a parameter fails" "*has no AMP_GAIN*" {
    read_parameters [string map {AMP_GAIN AMP_GAIN_SPARE} $text]
}

puts "tests: waveform file"
set work [file join [pwd] build model_test]
file mkdir $work
set path [file join $work wave.txt]
write_file $path " 0.0 0.0\n 1e-12 0.5\n 2e-12 0.0\n"
lassign [read_waveform $path] times values
check "a waveform file gives its columns" {$times eq {0.0 1e-12 2e-12} && $values eq {0.0 0.5 0.0}}
write_file $path " 0.0 0.0 3\n"
refuses "a waveform with three columns fails" "*garbled waveform*" {read_waveform $path}
refuses "a missing waveform file fails" "*missing file*" {read_waveform [file join $work none.txt]}
file delete -force $work

puts "tests: records"
check "-40 dBm is a 6.32 mV source EMF" {[relative [emf_for -40] 6.3246e-3 1e-4]}
check "-20 dBm is ten times the EMF of -40 dBm" {[relative [emf_for -20] [expr {10*[emf_for -40]}] 1e-9]}
lassign [spread {1.0 2.0 3.0 6.0}] centre deviation
check "spread gives the mean" {[relative $centre 3.0 1e-12]}
check "spread gives the sample deviation" {[relative $deviation [expr {sqrt(14.0/3)}] 1e-12]}
set typical [dict create CORR_START 0.009 SQUARER_OFFSET -0.05e-6 CORR_LEAK_TAU 8e-9 CORR_CAPACITANCE 60e-15]
check "the window end follows the offset current" \
    {[relative [window_end $typical] [leaky 0.009 -0.05e-6 6e-9 8e-9 60e-15] 1e-12]}
check "the window end inverts the offset current" \
    {[relative [offset_current 0.009 [window_end $typical] 6e-9 8e-9 60e-15] -0.05e-6 1e-9]}
check "a margin is AMP_OUT less VTH in mV" {[relative [margin_mv {amp 1.1 vth 0.9}] 200.0 1e-9]}
check "a margin under VTH is negative" {[margin_mv {amp 0.8 vth 0.9}] < 0}
check "the weakest level is the lowest" {[weakest_level {-40 -45 -42.5}] == -45}
check "the weakest level does not depend on the order" {[weakest_level {-45 -42.5 -40}] == -45}
check "no full level gives none" {[weakest_level {}] eq "none"}
proc part_frames {dets} {
    set frames {}
    set k 0
    foreach det $dets {
        lappend frames [dict create amp [expr {0.7 + 0.01*$k}] vth 0.9 det $det]
        incr k
    }
    return $frames
}
check "a part with the three echoes and no false DET passes" {[part_outcome [part_frames {0 0 1 1 1 0 0}]] eq {0.7 3 0 1}}
check "a missed echo fails a part" {[lindex [part_outcome [part_frames {0 0 1 0 1 0 0}]] 3] == 0}
check "a DET without input fails a part" {[part_outcome [part_frames {0 1 1 1 1 0 0}]] eq {0.7 3 1 0}}
check "a DET on the early strong echo fails a part" {[lindex [part_outcome [part_frames {0 0 1 1 1 1 0}]] 2] == 1}
check "a DET on the late strong echo fails a part" {[lindex [part_outcome [part_frames {0 0 1 1 1 0 1}]] 2] == 1}
check "the threshold frame's DET does not count" {[lindex [part_outcome [part_frames {1 0 1 1 1 0 0}]] 3] == 1}
refuses "a part with a frame missing fails" "*7 frames*" {part_outcome [part_frames {0 0 1 1 1 0}]}

puts "tests: bench"
set saved [array get ::env]
unset -nocomplain ::env(SIGNOFF_HEADER)
refuses "a run without a header fails" "*SIGNOFF_HEADER is not set" {main}
array set ::env $saved

finish
