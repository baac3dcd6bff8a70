#!/usr/bin/env tclsh
# Logic flow report tests

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/flow/flow.tcl
source $root/tests/harness.tcl

# Build a timing log as the timing script prints it
proc timing_log {setup hold {check 1} {endpoints 17}} {
    return "Startpoint: comp (input port clocked by clk)\n   2.943   slack (MET)\n\
result check_setup $check\nresult endpoints $endpoints\n\
result setup_slack_ns $setup\nresult hold_slack_ns $hold\n"
}

puts "tests: timing results"
set values [timing_results [timing_log 2.9426 0.7405]]
check "setup slack is read" {[near [dict get $values setup_slack_ns] 2.9426]}
check "hold slack is read apart from setup" {[near [dict get $values hold_slack_ns] 0.7405]}
set values [timing_results [timing_log -0.125 -0.031]]
check "a negative setup slack keeps its sign" {[near [dict get $values setup_slack_ns] -0.125]}
check "a negative hold slack keeps its sign" {[near [dict get $values hold_slack_ns] -0.031]}
refuses "an empty log fails" "*timing result endpoints missing*" {timing_results ""}
refuses "a log without the hold slack fails" "*timing result hold_slack_ns missing*" {
    timing_results "result check_setup 1\nresult endpoints 17\nresult setup_slack_ns 2.9\n"
}
refuses "a slack that is not a number fails" "*floating point value is Not a Number*" {timing_results [timing_log 2.9 nan]}
refuses "a result line that does not parse fails" "*timing line does not parse: result setup_slack_ns*" {
    timing_results "[timing_log 2.9 0.7]result setup_slack_ns\n"
}
refuses "a slack printed twice fails" "*timing result hold_slack_ns printed twice*" {timing_results "[timing_log 2.9 0.7]result hold_slack_ns 0.5\n"}
refuses "an unconstrained design fails" "*setup_slack_ns is 1e+30, so no path was timed*" {timing_results [timing_log 1e+30 1e+30]}
refuses "a failed check_setup fails" "*check_setup found unconstrained or unclocked paths*" {timing_results [timing_log 2.9 0.7 0]}
refuses "no endpoints fails" "*no timing endpoints*" {timing_results [timing_log 2.9 0.7 1 0]}

puts "tests: worst slack over corners"
set slow [dict create setup_slack_ns 2.9426 hold_slack_ns 0.7405]
set fast [dict create setup_slack_ns 3.5557 hold_slack_ns 0.2238]
check "setup picks the slow corner" {[near [worst_slack [dict create slow $slow fast $fast] setup_slack_ns] 2.9426]}
check "setup picks it in the other order" {[near [worst_slack [dict create fast $fast slow $slow] setup_slack_ns] 2.9426]}
check "hold picks the fast corner" {[near [worst_slack [dict create slow $slow fast $fast] hold_slack_ns] 0.2238]}
check "hold picks it in the other order" {[near [worst_slack [dict create fast $fast slow $slow] hold_slack_ns] 0.2238]}
check "a negative slack is the worst" {
    [near [worst_slack [dict create slow {hold_slack_ns 0.1} fast {hold_slack_ns -0.2}] hold_slack_ns] -0.2]
}
refuses "no corner fails" "*no corner was timed*" {worst_slack [dict create] setup_slack_ns}
refuses "a corner without the figure fails" "*hold_slack_ns missing at corner fast*" {worst_slack [dict create slow $slow fast {setup_slack_ns 1.0}] hold_slack_ns}

puts "tests: routing violations"
set route_log "\[INFO DRT-0195\] Start 1st optimization iteration.\n    Completing 20% with 2 violations.\n\
\[INFO DRT-0199\]   Number of violations = 2.\n\[INFO DRT-0195\] Start 2nd optimization iteration.\n\
\[INFO DRT-0199\]   Number of violations = 0.\n\[INFO DRT-0198\] Complete detail routing.\n"
check "the last count is taken" {[route_violations $route_log] == 0}
set route_log "\[INFO DRT-0199\]   Number of violations = 0.\n\[INFO DRT-0199\]   Number of violations = 13.\n\
\[INFO DRT-0198\] Complete detail routing.\n"
check "a count left at the end is taken" {[route_violations $route_log] == 13}
refuses "a route that did not complete fails" "*detailed routing did not complete*" {route_violations "\[INFO DRT-0199\]   Number of violations = 0.\n"}
refuses "a route with no count fails" "*detailed routing printed no violation count*" {route_violations "\[INFO DRT-0198\] Complete detail routing.\n"}
refuses "an empty log fails" "*detailed routing did not complete*" {route_violations ""}
refuses "a garbled count fails" "*violation count does not parse*" {
    route_violations "\[INFO DRT-0199\]   Number of violations = many.\n\[INFO DRT-0198\] Complete detail routing.\n"
}
set report "violation type: Short\n  srcs: net1 net2\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n\
violation type: Metal Spacing\n  srcs: net3\n"
check "report markers are counted" {[report_violations $report] == 2}
check "an empty report counts none" {[report_violations ""] == 0}

puts "tests: missing files"
refuses "a missing log fails" "*missing file /nonexistent/5_2_route.log*" {read_text /nonexistent/5_2_route.log}

finish
