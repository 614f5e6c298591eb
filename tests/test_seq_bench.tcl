# SEQUENCER BENCH LOGS
set seq_passing {
    bench_rtl seq_tb_pass.log
    bench_gates seq_tb_pass.log
    reset_rtl_low seq_reset_low.log
    reset_rtl_high seq_reset_high.log
    reset_gates_low seq_reset_low.log
    reset_gates_high seq_reset_high.log
}

proc seq_logs {name logs} {
    global scratch
    set folder [file join $scratch seq_$name]
    file delete -force $folder
    file mkdir $folder
    dict for {log source} $logs {
        file copy tests/cases/$source [file join $folder $log.log]
    }
    return $folder
}

proc seq_figure {text name} {
    if {[regexp -line "^$name = (\\S+)\$" $text -> value]} { return $value }
    return ""
}

# Known answer: failed checks and unknowns add up over the runs, placed either way round.
lassign [run_tool tclsh scripts/seq_bench.tcl --read [seq_logs passing $seq_passing]] status text
check seq_bench_passing_runs [expr {$status == 0}] $text
check seq_bench_passing_failures [expr {[seq_figure $text failures] eq "0"}] $text
check seq_bench_passing_unknowns [expr {[seq_figure $text reset_unknowns] eq "0"}] $text

set logs [dict merge $seq_passing {
    bench_rtl seq_tb_fail.log
    reset_rtl_low seq_reset_low_unknown.log
    reset_gates_high seq_reset_high_unknown.log
}]
lassign [run_tool tclsh scripts/seq_bench.tcl --read [seq_logs rtl_first $logs]] status text
check seq_bench_rtl_first_runs [expr {$status == 0}] $text
check seq_bench_rtl_first_failures [expr {[seq_figure $text failures] eq "7"}] $text
check seq_bench_rtl_first_unknowns [expr {[seq_figure $text reset_unknowns] eq "4"}] $text
check seq_bench_rtl_first_lines [expr {[regexp -all -line {^rtl FAIL: } $text] == 3 && ![regexp {gates FAIL} $text]}] $text

set logs [dict merge $seq_passing {
    bench_gates seq_tb_fail.log
    reset_gates_low seq_reset_low_unknown.log
    reset_rtl_high seq_reset_high_unknown.log
}]
lassign [run_tool tclsh scripts/seq_bench.tcl --read [seq_logs gates_first $logs]] status text
check seq_bench_gates_first_runs [expr {$status == 0}] $text
check seq_bench_gates_first_failures [expr {[seq_figure $text failures] eq "7"}] $text
check seq_bench_gates_first_unknowns [expr {[seq_figure $text reset_unknowns] eq "4"}] $text
check seq_bench_gates_first_lines [expr {[regexp -all -line {^gates FAIL: } $text] == 3 && ![regexp {rtl FAIL} $text]}] $text

# A missing, garbled, stopped or inconsistent log fails and prints no figure.
foreach {name slot source} {
        garbled_summary bench_gates seq_tb_garbled.log
        time_limit bench_gates seq_tb_truncated.log
        miscounted bench_rtl seq_tb_miscounted.log
        fatal bench_rtl seq_tb_fatal.log
        two_summaries bench_gates seq_tb_twice.log
        no_checks bench_rtl seq_tb_empty.log
        garbled_reset reset_rtl_low seq_reset_garbled.log
        too_many_unknowns reset_gates_low seq_reset_too_many.log
        wrong_clock_level reset_rtl_low seq_reset_high.log} {
    set folder [seq_logs $name [dict replace $seq_passing $slot $source]]
    lassign [run_tool tclsh scripts/seq_bench.tcl --read $folder] status text
    check seq_bench_rejects_$name [expr {$status != 0 && ![regexp { = } $text]}] $text
}
foreach slot {bench_gates reset_gates_high} {
    set folder [seq_logs missing_$slot [dict remove $seq_passing $slot]]
    lassign [run_tool tclsh scripts/seq_bench.tcl --read $folder] status text
    check seq_bench_rejects_missing_$slot [expr {$status != 0 && ![regexp { = } $text]}] $text
}

# Bad arguments fail.
foreach {name arguments} [list \
        read_no_folder [list --read] \
        read_missing_folder [list --read $scratch/seq_missing] \
        two_folders [list $scratch/seq_one $scratch/seq_two]] {
    lassign [run_tool tclsh scripts/seq_bench.tcl {*}$arguments] status text
    check seq_bench_rejects_$name [expr {$status != 0}] $text
}
lassign [run_tool env -u SIGNOFF_DIR tclsh scripts/seq_bench.tcl] status text
check seq_bench_rejects_no_folder [expr {$status != 0 && [regexp {no FOLDER} $text]}] $text

# SEQUENCER BENCH ON STAND-IN MODELS
proc seq_simulate {name top sources args} {
    global scratch
    set image [file join $scratch seq_$name.vvp]
    lassign [run_tool iverilog -g2012 -s $top -o $image {*}$sources] status text
    if {$status != 0} { return [list $status $text] }
    return [run_tool vvp -n $image {*}$args]
}

# Rewrites rtl/seq.sv by pattern, replacement and expected count, and says whether each
# pattern matched as often as expected.
proc seq_variant {name edits} {
    global scratch
    set text [read_file rtl/seq.sv]
    set matched 1
    foreach {pattern replacement count} $edits {
        if {[regsub -all $pattern $text $replacement text] != $count} { set matched 0 }
    }
    set path [file join $scratch seq_$name.sv]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return [list $path $matched]
}

set quiet tests/cases/seq_model_quiet.sv
set leaky tests/cases/seq_model_leaky.sv

lassign [seq_simulate quiet seq_tb [list benches/seq_tb.sv rtl/seq.sv $quiet] +model_params=none] status text
check seq_tb_quiet_model_passes [expr {$status == 0 && [regexp -line {^seq_tb: \d+ checks, 0 failed$} $text]}] $text

# OUT held up in every scenario, and one switch pulse in the first.
lassign [seq_simulate leaky seq_tb [list benches/seq_tb.sv rtl/seq.sv $leaky] +model_params=none] status text
check seq_tb_leaky_model_out [expr {[regexp -all -line {^FAIL: .*: OUT at or above 0.050 V} $text] == 12}] $text
check seq_tb_leaky_model_switch [expr {[regexp -all -line {^FAIL: wake: p_on or n_on not 0} $text] == 1}] $text
check seq_tb_leaky_model_count [regexp -line {^seq_tb: \d+ checks, 13 failed$} $text] $text

# The planted fault releases the buck at edge 10 of each full wake.
set folder [file join $scratch seq_fault]
file delete -force $folder
file mkdir $folder/rtl
file copy rtl/seq.sv $folder/rtl/seq.sv
lassign [run_tool patch -s -p1 -d $folder -i [file normalize tests/faults/seq_buck_first.patch]] status text
check seq_fault_applies [expr {$status == 0}] $text
lassign [seq_simulate fault seq_tb [list benches/seq_tb.sv $folder/rtl/seq.sv $quiet] +model_params=none] status text
check seq_tb_fault_lines [expr {[regexp -all -line {^FAIL: .*en_buck rose( 1 times, last)? at edge 10, expected} $text] == 8}] $text
check seq_tb_fault_count [regexp -line {^seq_tb: \d+ checks, 8 failed$} $text] $text

# Without the model, as the netlist runs, the sequencer's checks stay and catch the fault.
lassign [seq_simulate alone seq_tb [list -P seq_tb.MODEL=0 benches/seq_tb.sv rtl/seq.sv]] status text
check seq_tb_alone_passes [expr {$status == 0 && [regexp -line {^seq_tb: \d+ checks, 0 failed$} $text]}] $text
lassign [seq_simulate alone_fault seq_tb [list -P seq_tb.MODEL=0 benches/seq_tb.sv $folder/rtl/seq.sv]] status text
check seq_tb_alone_fault_count [regexp -line {^seq_tb: \d+ checks, 8 failed$} $text] $text

# A one-flop synchroniser releases en_bias one edge early, and on a glitch over one edge.
lassign [seq_variant one_flop {{assign en_bias = sync_second} {assign en_bias = sync_first} 1}] path found
check seq_variant_one_flop [expr {$found}] $path
lassign [seq_simulate one_flop seq_tb [list benches/seq_tb.sv $path $quiet] +model_params=none] status text
check seq_tb_one_flop_early [regexp -line {^FAIL: wake: en_bias rose 1 times, last at edge 1, expected once at edge 2$} $text] $text
check seq_tb_one_flop_glitch [regexp -line {^FAIL: EN glitch over one edge: en_bias rose at edge 1, expected no release$} $text] $text

# RESET TEST
lassign [seq_simulate reset seq_reset_tb [list benches/seq_reset_tb.sv rtl/seq.sv]] status text
check seq_reset_rtl_low [regexp -line {^seq_reset_tb: CLK stopped low, 3 checks, 0 failed, 0 unknown after EN fell$} $text] $text
lassign [run_tool vvp -n [file join $scratch seq_reset.vvp] +clock_stopped_high] status text
check seq_reset_rtl_high [regexp -line {^seq_reset_tb: CLK stopped high, 3 checks, 0 failed, 0 unknown after EN fell$} $text] $text

# Reset by the clock alone: en_bias is 1 and the other two stay unknown with CLK stopped.
lassign [seq_variant clocked_reset {{ or negedge en} {} 2}] path found
check seq_variant_clocked_reset [expr {$found}] $path
lassign [seq_simulate clocked_reset seq_reset_tb [list benches/seq_reset_tb.sv $path]] status text
check seq_reset_clocked_reset [regexp -line {^seq_reset_tb: CLK stopped low, 3 checks, 2 failed, 2 unknown after EN fell$} $text] $text

# A flop with a power-up value leaves nothing for the test to show.
lassign [seq_variant known_start {
    {logic sync_first, sync_second;} {logic sync_first = 1'b0, sync_second = 1'b0;} 1
    {logic \[3:0\] count;} {logic [3:0] count = '0;} 1
    {logic amp_on, buck_on;} {logic amp_on = 1'b0, buck_on = 1'b0;} 1
}] path found
check seq_variant_known_start [expr {$found}] $path
lassign [seq_simulate known_start seq_reset_tb [list benches/seq_reset_tb.sv $path]] status text
check seq_reset_known_start [regexp -line {^FAIL: every enable known at power-up: en_bias 0, en_amp 0, en_buck 0$} $text] $text
