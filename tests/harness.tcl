# Test harness for the project's Tcl tests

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

# The script must fail with a message that matches the pattern.
proc refuses {name pattern script} {
    if {[catch {uplevel 1 $script} message] && [string match $pattern $message]} {
        incr ::passed
        puts "pass: $name"
    } elseif {[info exists message]} {
        incr ::failed
        puts "FAIL: $name (said: $message)"
    } else {
        incr ::failed
        puts "FAIL: $name"
    }
}

proc near {a b {tolerance 1e-9}} {
    return [expr {abs($a - $b) <= $tolerance}]
}

proc finish {} {
    puts "$::passed passed, $::failed failed"
    exit [expr {$::failed > 0}]
}
