#!/usr/bin/env tclsh
# Logic runner tests

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source $root/benches/logic.tcl
source $root/tests/harness.tcl

# Build a receiver bench log as the bench prints it
proc bench_log {receiver frames {fail_lines ""} {total ""} {end "bench complete"}} {
    if {$total eq ""} {
        set total [expr {$receiver + $frames}]
    }
    return "trim code 3\n${fail_lines}group receiver checks 284 failures $receiver detections 8\n\
group frames checks 33 failures $frames\ntotal failures $total\n$end\n"
}

proc fail_lines {count} {
    set text ""
    for {set k 0} {$k < $count} {incr k} {
        append text "FAIL receiver at [expr {100 + $k}].000 ns: RX_DATA is 0, expected 1\n"
    }
    return $text
}

set groups {receiver frames}

puts "tests: bench failures"
check "a clean log gives no failure" {[bench_failures [bench_log 0 0] $groups] == 0}
check "failures of both groups add up" {[bench_failures [bench_log 1 2 [fail_lines 3]] $groups] == 3}
check "one group's failures count alone" {[bench_failures [bench_log 2 0 [fail_lines 2]] $groups] == 2}
check "the other group's failures count alone" {[bench_failures [bench_log 0 5 [fail_lines 5]] $groups] == 5}
set swapped "group frames checks 33 failures 1\n[fail_lines 1]group receiver checks 284 failures 0\ntotal failures 1\nbench complete\n"
check "groups are read in either order" {[bench_failures $swapped $groups] == 1}
refuses "an empty log fails" "*no bench complete line*" {bench_failures "" $groups}
refuses "a log without its end fails" "*no bench complete line*" {bench_failures [bench_log 0 0 "" "" ""] $groups}
refuses "a missing group fails" "*no group frames line*" {
    bench_failures "group receiver checks 284 failures 0\ntotal failures 0\nbench complete\n" $groups
}
refuses "a group with no checks fails" "*group receiver ran no checks*" {
    bench_failures "group receiver checks 0 failures 0\ngroup frames checks 3 failures 0\ntotal failures 0\nbench complete\n" $groups
}
refuses "a group printed twice fails" "*group frames printed 2 times*" {
    bench_failures "[bench_log 0 0]group frames checks 33 failures 0\n" $groups
}
refuses "a total that differs from the groups fails" "*total failures 0 differ from the groups' 1*" {bench_failures [bench_log 1 0 [fail_lines 1] 0] $groups}
refuses "fewer FAIL lines than failures fail" "*1 FAIL lines for 2 failures*" {bench_failures [bench_log 2 0 [fail_lines 1]] $groups}
refuses "FAIL lines without failures fail" "*1 FAIL lines for 0 failures*" {bench_failures [bench_log 0 0 [fail_lines 1]] $groups}
refuses "a garbled total fails" "*no total failures line*" {
    bench_failures "group receiver checks 2 failures 0\ngroup frames checks 3 failures 0\ntotal failures none\nbench complete\n" $groups
}
refuses "a simulator error fails" "*simulator error: FATAL: tests/logic/logic_bench.sv:260: benc*" {
    bench_failures "FATAL: tests/logic/logic_bench.sv:260: bench did not finish by 2 us\n[bench_log 0 0]" $groups
}

# Build a reset test log as the test prints it
proc reset_log {unknown {listed ""} {before 2} {highs 82} {in_reset 41} {total 161}} {
    if {$listed eq ""} {
        set listed $unknown
    }
    set text "reset: asserted at 2.0 ns with DET x and RX_DATA x\n"
    for {set k 0} {$k < $listed} {incr k} {
        append text "UNKNOWN in reset at [expr {2.5 + 10 * $k}] ns: DET is x\n"
    }
    append text "reset instants $in_reset\nrun instants 120\nstretch samples high $highs\n\
unknown before reset $before\ntotal instants $total unknown $unknown\nbench complete\n"
    return $text
}

puts "tests: reset unknowns"
check "a clean reset gives no unknown bit" {[reset_unknowns [reset_log 0]] == 0}
check "unknown bits are counted" {[reset_unknowns [reset_log 3]] == 3}
check "one unknown bit is not doubled" {[reset_unknowns [reset_log 1]] == 1}
refuses "an empty log fails" "*no bench complete line*" {reset_unknowns ""}
refuses "known registers before reset fail" "*only 1 of 2 output bits were unknown before reset, so the te*" {reset_unknowns [reset_log 0 0 1]}
refuses "UNKNOWN lines that differ from the count fail" "*1 UNKNOWN lines for 2 unknown bits*" {reset_unknowns [reset_log 2 1]}
refuses "a stretch that never rose fails" "*RX_DATA never rose after release, so the inputs exercised no*" {reset_unknowns [reset_log 0 0 2 0]}
refuses "instants that do not add up fail" "*160 instants differ from 41 in reset and 120 after release*" {reset_unknowns [reset_log 0 0 2 82 41 160]}
refuses "no instant in reset fails" "*no instant checked in reset or after release*" {reset_unknowns [reset_log 0 0 2 82 0 120]}
refuses "a log without its end fails" "*no bench complete line*" {
    reset_unknowns [string map {"bench complete" ""} [reset_log 0]]
}
refuses "a garbled count fails" "*no total instants line*" {
    reset_unknowns [string map {"unknown 0" "unknown x"} [reset_log 0]]
}

puts "tests: missing files"
refuses "a missing log fails" "*missing file /nonexistent/logic_bench.log*" {read_text /nonexistent/logic_bench.log}
refuses "an unknown mode fails" "*unknown mode frames (bench or reset)*" {main frames}

finish
