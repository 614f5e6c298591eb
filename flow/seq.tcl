# Liberty of each corner, as named in the platform
set libraries {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

# REPORT READING
# Each proc raises an error rather than return a figure it could not read in full.

proc flow_number {text what} {
    if {![string is double -strict $text] || [string match -nocase *inf* $text] || [string match -nocase *nan* $text]} {
        error "$what is not a number: '$text'"
    }
    return $text
}

# The timing report holds a section for each corner, opened by a line 'corner NAME' and
# holding OpenSTA's 'worst slack max' and 'worst slack min' lines.
proc worst_slacks {text corners} {
    set sections {}
    set corner ""
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp {^corner\s+(\S+)$} $line -> corner]} {
            if {[dict exists $sections $corner]} { error "corner $corner is reported twice" }
            dict set sections $corner {}
        } elseif {[regexp {^worst slack (max|min)\s+(.*)$} $line -> check value]} {
            if {$corner eq ""} { error "a slack stands ahead of every corner: '$line'" }
            if {[dict exists $sections $corner $check]} { error "corner $corner has two $check slacks" }
            dict set sections $corner $check [flow_number $value "the $check slack at $corner"]
        }
    }

    set setup ""
    set hold ""
    foreach corner $corners {
        if {![dict exists $sections $corner]} { error "the timing report has no section for corner $corner" }
        foreach check {max min} {
            if {![dict exists $sections $corner $check]} { error "the timing report has no $check slack at $corner" }
        }
        set setup [expr {$setup eq "" ? [dict get $sections $corner max] : min($setup, [dict get $sections $corner max])}]
        set hold [expr {$hold eq "" ? [dict get $sections $corner min] : min($hold, [dict get $sections $corner min])}]
    }
    if {$setup eq ""} { error "no corner to read" }
    return [list $setup $hold]
}

# The detailed router logs its count after every pass. The last count stands, and the
# router must have finished.
proc route_violations {text} {
    set count ""
    set finished 0
    foreach line [split $text "\n"] {
        if {[regexp {\[INFO DRT-0199\]\s+Number of violations\s*=\s*(\S*?)\.?$} [string trim $line] -> value]} {
            if {![string is digit -strict $value]} { error "unread violation count: '[string trim $line]'" }
            set count $value
            set finished 0
        } elseif {[string match {*\[INFO DRT-0198\] Complete detail routing*} $line]} {
            set finished 1
        }
    }
    if {$count eq ""} { error "the route log has no violation count" }
    if {!$finished} { error "the route log ends before detailed routing completes" }
    return $count
}

proc fail {message} {
    puts stderr "flow/seq.tcl: $message"
    exit 1
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_report {path} {
    if {![file isfile $path]} { fail "missing report $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Prints the tail of a failed tool's log, so the reason shows in the console.
proc fail_with_log {message log} {
    set lines [split [string trimright [read_report $log]] "\n"]
    fail "$message; the last lines of $log:\n[join [lrange $lines end-15 end] "\n"]"
}

proc run_flow {root work flow_home} {
    global libraries
    set platform [file join $flow_home platforms ihp-sg13g2]
    set orfs [file join $work orfs]
    set sdc [file join $work seq.sdc]

    # SDC
    # The clock is ideal until the tree is built. The flow reads this file again after the tree,
    # with clock_tree_built set, so that repair and the final timing see the propagated clock.
    write_text $sdc [string map [list @PERIOD@ 25] {current_design seq

# CLOCK
create_clock -name clk -period @PERIOD@ [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.03 [all_outputs]

# EN
# EN is asynchronous to CLK. Its rise reaches the registers through the two-flop synchroniser
# and their asynchronous reset, and its fall clears them with no clock at all, so it has no
# input delay. Every flop must leave reset before sync_second can rise, one full period after
# the release at the earliest, so its paths are bound to one period and have no hold check.
set_max_delay @PERIOD@ -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# CLOCK GATE
# The gate gets no clock gating check. Its enable rises just after a rising edge, while CLK is
# high, and cuts that last high phase short by design. It falls only while EN holds every flop
# in reset. The timer infers no such check on a plain gate either.

# ENABLES
# en_bias, en_amp and en_buck each drive one level shifter on the 3.3 V side.
set_output_delay -max 2.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# DERATE
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
}]

    # TRACKS AND ROUTING LAYERS
    # The platform's tracks miss the cells' grid, so Metal1 to Metal5 get tracks at the cells'
    # pitches, 0.48 um in x and 0.42 um in y.
    set tracks {}
    foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
        append tracks "make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42\n"
    }
    append tracks "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28\n"
    append tracks "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0\n"
    write_text [file join $work tracks.tcl] $tracks
    write_text [file join $work fastroute.tcl] [join {
        {set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3}
        {set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)}
        {}} "\n"]

    # REPAIR AFTER THE TREE
    # The SDC path goes under a name of its own, because the flow has dropped SDC_FILE by then.
    write_text [file join $work post_cts.tcl] [join {
        {set ::clock_tree_built 1}
        {read_sdc $::env(SEQ_SDC)}
        {repair_timing_helper}
        {detailed_placement}
        {check_placement -verbose}
        {}} "\n"]

    # FILL BEFORE ROUTING
    write_text [file join $work fill.tcl] "filler_placement \$::env(FILL_CELLS)\n"

    # CONFIGURATION
    write_text [file join $work config.mk] [join [list \
        "export DESIGN_NAME = seq" \
        "export DESIGN_NICKNAME = seq" \
        "export PLATFORM = ihp-sg13g2" \
        "export VERILOG_FILES = [file join $root rtl seq.sv]" \
        "export SDC_FILE = $sdc" \
        "export SEQ_SDC = $sdc" \
        "export DIE_AREA = 0 0 100 100" \
        "export CORE_AREA = 17.5 17.5 82.5 82.5" \
        "export PLACE_DENSITY = 0.6" \
        "export CORNERS = [dict keys $libraries]" \
        "export SLOW_LIB_FILES = [file join $platform lib [dict get $libraries slow]]" \
        "export FAST_LIB_FILES = [file join $platform lib [dict get $libraries fast]]" \
        "export HOLD_SLACK_MARGIN = 0.1" \
        "export CTS_CLUSTER_SIZE = 8" \
        "export CTS_BUF_DISTANCE = 100" \
        "export SKIP_CTS_REPAIR_TIMING = 1" \
        "export POST_CTS_TCL = [file join $work post_cts.tcl]" \
        "export MAKE_TRACKS = [file join $work tracks.tcl]" \
        "export FASTROUTE_TCL = [file join $work fastroute.tcl]" \
        "export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2" \
        "export PRE_DETAIL_ROUTE_TCL = [file join $work fill.tcl]" \
        ""] "\n"]

    # STOCK FLOW
    # Outputs of an earlier run go first, so that every figure comes from this one.
    file delete -force $orfs
    file mkdir $orfs
    set log [file join $work flow.log]
    if {[catch {exec make -C $flow_home DESIGN_CONFIG=[file join $work config.mk] WORK_HOME=$orfs \
            NUM_CORES=2 finish >& $log}]} {
        fail_with_log "the stock flow failed" $log
    }
}

# FINAL TIMING
# One session for each corner. The platform has one extraction rule set, so both corners
# read the same parasitics of the routed design.
proc time_routed {work flow_home} {
    global libraries
    set results [file join $work orfs results ihp-sg13g2 seq base]
    set report [file join $work timing.rpt]
    file delete $report

    dict for {corner library} $libraries {
        set script [file join $work timing_$corner.tcl]
        set log [file join $work timing_$corner.log]
        write_text $script [join [list \
            "read_liberty [file join $flow_home platforms ihp-sg13g2 lib $library]" \
            "read_db [file join $results 6_final.odb]" \
            "set ::clock_tree_built 1" \
            "read_sdc [file join $work seq.sdc]" \
            "read_spef [file join $results 6_final.spef]" \
            {check_setup -verbose} \
            {if {[llength [all_registers]] != [llength [all_registers -clock clk]]} { error "registers without clk" }} \
            {report_checks -path_delay min_max -group_path_count 5 -format end} \
            {report_checks -path_delay min_max -fields {slew cap}} \
            "puts {corner $corner}" \
            {report_worst_slack -max -digits 3} \
            {report_worst_slack -min -digits 3} \
            ""] "\n"]
        if {[catch {exec openroad -exit -no_init -threads 1 $script >& $log}]} {
            fail_with_log "the timing of the routed design failed at $corner" $log
        }
        set channel [open $report a]
        puts $channel [read_report $log]
        close $channel
    }
    return $report
}

proc main {} {
    global libraries
    if {$::argc != 0} { fail "takes no arguments" }
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root

    foreach tool {make openroad yosys klayout} {
        if {[auto_execok $tool] eq ""} { fail "$tool is not on the path" }
    }
    if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} { fail "FLOW_HOME is not set" }
    set flow_home [file normalize $::env(FLOW_HOME)]
    foreach path [list Makefile platforms/ihp-sg13g2/config.mk] {
        if {![file isfile [file join $flow_home $path]]} { fail "no $path under FLOW_HOME ($flow_home)" }
    }
    if {![file isfile rtl/seq.sv]} { fail "missing rtl/seq.sv" }

    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build flow]
    }
    file mkdir $work

    run_flow $root $work $flow_home
    set report [time_routed $work $flow_home]

    set log [file join $work orfs logs ihp-sg13g2 seq base 5_2_route.log]
    if {[catch {lassign [worst_slacks [read_report $report] [dict keys $libraries]] setup hold} message]} {
        fail "$report: $message"
    }
    if {[catch {route_violations [read_report $log]} violations]} {
        fail "$log: $violations"
    }
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
    puts "route_violations = $violations"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    main
}
