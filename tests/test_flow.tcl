# FLOW REPORTS
namespace eval seq_flow { source flow/seq.tcl }

proc flow_read {kind case args} {
    set text [read_file tests/cases/$case]
    set status [catch {seq_flow::$kind $text {*}$args} result]
    return [list $status $result]
}

# Worst setup and worst hold each at one corner, then at the other.
lassign [flow_read worst_slacks flow_timing_slow_worst.rpt {slow fast}] status result
check flow_slack_reads [expr {$status == 0}] $result
check flow_slack_setup_at_slow [expr {$status == 0 && [lindex $result 0] == 21.469}] $result
check flow_slack_hold_at_fast [expr {$status == 0 && [lindex $result 1] == 0.129}] $result

lassign [flow_read worst_slacks flow_timing_fast_worst.rpt {slow fast}] status result
check flow_slack_setup_at_fast [expr {$status == 0 && [lindex $result 0] == -0.215}] $result
check flow_slack_hold_at_slow [expr {$status == 0 && [lindex $result 1] == -0.041}] $result

# Corners asked for in the other order give the same worst.
lassign [flow_read worst_slacks flow_timing_fast_worst.rpt {fast slow}] status result
check flow_slack_corner_order [expr {$status == 0 && $result eq {-0.215 -0.041}}] $result

# A corner or a check left out, a garbled number and a design with no paths fail.
foreach {name case corners} {
        no_corner flow_timing_no_fast.rpt {slow fast}
        unknown_corner flow_timing_slow_worst.rpt {slow typical}
        no_hold flow_timing_no_hold.rpt {slow fast}
        garbled flow_timing_garbled.rpt {slow fast}
        unconstrained flow_timing_unconstrained.rpt {slow fast}} {
    lassign [flow_read worst_slacks $case $corners] status result
    check flow_slack_rejects_$name [expr {$status != 0}] $result
}
set status [catch {seq_flow::worst_slacks "" {slow fast}} result]
check flow_slack_rejects_empty [expr {$status != 0}] $result

# ROUTE VIOLATIONS
# The last pass's count stands, not the first.
lassign [flow_read route_violations flow_route_clean.log] status result
check flow_route_clean [expr {$status == 0 && $result == 0}] $result
lassign [flow_read route_violations flow_route_left.log] status result
check flow_route_last_count [expr {$status == 0 && $result == 3}] $result

foreach {name case} {
        unfinished flow_route_unfinished.log
        garbled flow_route_garbled.log
        no_count flow_route_no_count.log} {
    lassign [flow_read route_violations $case] status result
    check flow_route_rejects_$name [expr {$status != 0}] $result
}

# SCRIPT FAILURES
# A flow that stops, a flow that leaves no results and a missing flow each end the script
# with an error and no figure.
foreach {name flow_home} [list \
        flow_fails [file join [pwd] tests cases flow_home_fails] \
        no_results [file join [pwd] tests cases flow_home_empty] \
        no_flow [file join [pwd] tests cases nokit]] {
    set work [file join $scratch flow_$name]
    file delete -force $work
    lassign [run_tool env FLOW_HOME=$flow_home SIGNOFF_DIR=$work [info nameofexecutable] flow/seq.tcl] status text
    check flow_script_fails_$name [expr {$status != 0}] $text
    check flow_script_no_figure_$name [expr {![regexp -line {^\w+ = } $text]}] $text
    set messages($name) $text
}
check flow_script_names_the_stop [string match "*the stock flow failed*synthesis stops here*" $messages(flow_fails)] \
    $messages(flow_fails)
check flow_script_names_the_timing [string match "*timing of the routed design failed at slow*" $messages(no_results)] \
    $messages(no_results)
check flow_script_names_the_flow [string match "*no Makefile under FLOW_HOME*" $messages(no_flow)] $messages(no_flow)
lassign [run_tool env SIGNOFF_DIR=[file join $scratch flow_argument] [info nameofexecutable] flow/seq.tcl slow] status text
check flow_script_rejects_an_argument [expr {$status != 0 && ![regexp -line {^\w+ = } $text]}] $text
