# Runs the sequencer's Icarus benches on the RTL and on its synthesised netlist, and prints
# failures and reset_unknowns.
# Usage: tclsh scripts/seq_bench.tcl [FOLDER]        builds and runs in FOLDER, else $SIGNOFF_DIR
#        tclsh scripts/seq_bench.tcl --read FOLDER  reads the logs of an earlier run

proc fail {message} {
    puts stderr "seq_bench: $message"
    exit 1
}

set benches {rtl gates}
set resets {rtl_low rtl_high gates_low gates_high}

# LOG READING
proc read_log {folder name} {
    set path [file join $folder $name.log]
    if {![file isfile $path]} { fail "missing log $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^(ERROR|FATAL|VVP error).*$} $text line]} { fail "$path: $line" }
    return $text
}

proc failed_lines {text} {
    return [regexp -all -inline -line {^FAIL: .*$} $text]
}

# Returns the failed count after checking it against the FAIL lines.
proc bench_failures {folder name} {
    set text [read_log $folder bench_$name]
    set summaries [regexp -all -inline -line {^seq_tb: .*$} $text]
    if {[llength $summaries] != 1} { fail "bench_$name.log holds [llength $summaries] summary lines, expected 1" }
    if {![regexp {^seq_tb: (\d+) checks, (\d+) failed$} [lindex $summaries 0] -> checks failed]} {
        fail "bench_$name.log: unreadable summary '[lindex $summaries 0]'"
    }
    set lines [failed_lines $text]
    if {$checks == 0 || $failed > $checks || [llength $lines] != $failed} {
        fail "bench_$name.log: $checks checks, $failed failed and [llength $lines] FAIL lines do not agree"
    }
    puts "$name bench: $checks checks, $failed failed"
    foreach line $lines { puts "$name $line" }
    return $failed
}

# Returns the failed count and the unknown count.
proc reset_counts {folder name} {
    set text [read_log $folder reset_$name]
    set summaries [regexp -all -inline -line {^seq_reset_tb: .*$} $text]
    if {[llength $summaries] != 1} { fail "reset_$name.log holds [llength $summaries] summary lines, expected 1" }
    set pattern {^seq_reset_tb: CLK stopped (low|high), (\d+) checks, (\d+) failed, (\d+) unknown after EN fell$}
    if {![regexp $pattern [lindex $summaries 0] -> level checks failed unknowns]} {
        fail "reset_$name.log: unreadable summary '[lindex $summaries 0]'"
    }
    if {![string match *_$level $name]} { fail "reset_$name.log: CLK was stopped $level" }
    set lines [failed_lines $text]
    if {$checks == 0 || $failed > $checks || [llength $lines] != $failed || $unknowns > 3} {
        fail "reset_$name.log: $checks checks, $failed failed, $unknowns unknown and [llength $lines] FAIL lines do not agree"
    }
    puts "$name reset: $checks checks, $failed failed, $unknowns unknown after EN fell"
    foreach line $lines { puts "$name reset $line" }
    return [list $failed $unknowns]
}

proc report {folder} {
    global benches resets
    set failures 0
    set unknowns 0
    foreach name $benches { incr failures [bench_failures $folder $name] }
    foreach name $resets {
        lassign [reset_counts $folder $name] failed unknown
        incr failures $failed
        incr unknowns $unknown
    }
    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
}

# ARGUMENTS
if {[lindex $argv 0] eq "--read"} {
    if {$argc != 2} { fail "usage: tclsh scripts/seq_bench.tcl --read FOLDER" }
    set folder [lindex $argv 1]
    if {![file isdirectory $folder]} { fail "no folder $folder" }
    report $folder
    exit 0
}
if {$argc > 1} { fail "usage: tclsh scripts/seq_bench.tcl \[FOLDER\]" }
if {$argc == 1} {
    set folder [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    fail "no FOLDER and no SIGNOFF_DIR"
}
if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }

set folder [file normalize $folder]
cd [file dirname [file dirname [file normalize [info script]]]]
file mkdir $folder

# INPUTS
set kit $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
set cells $kit/sg13g2_stdcell.v
set primitives $kit/sg13g2_udp.v
set model model/etsm.sv
set params tests/cases/model_typical.params
foreach path [list rtl/seq.sv benches/seq_tb.sv benches/seq_reset_tb.sv $model $params $cells $primitives] {
    if {![file isfile $path]} { fail "missing $path" }
}

proc step {log args} {
    if {[catch {exec {*}$args >& $log}]} { fail "[lindex $args 0] failed, see $log" }
}

# NETLIST
# Synthesised here from rtl/seq.sv, so the run sees the RTL as it stands.
set synth $folder/synth
file mkdir $synth
step $folder/synth.log yosys -q -l $synth/yosys.log -c scripts/synth_seq.tcl -- $synth
step $folder/cells.log tclsh scripts/icarus_cells.tcl $cells $folder/cells.v
set netlist [list $folder/cells.v $primitives $synth/seq_syn.v]

# COMPILE
# The benches come first, so the RTL takes their timescale and the netlist the cells'.
# The model's 5 ps step sets the run time, about a minute, so the netlist runs the same
# scenarios without it.
step $folder/compile_bench_rtl.log iverilog -g2012 -s seq_tb -o $folder/bench_rtl.vvp \
    benches/seq_tb.sv rtl/seq.sv $model
step $folder/compile_bench_gates.log iverilog -g2012 -s seq_tb -P seq_tb.MODEL=0 -o $folder/bench_gates.vvp \
    benches/seq_tb.sv {*}$netlist
step $folder/compile_reset_rtl.log iverilog -g2012 -s seq_reset_tb -o $folder/reset_rtl.vvp \
    benches/seq_reset_tb.sv rtl/seq.sv
step $folder/compile_reset_gates.log iverilog -g2012 -s seq_reset_tb -o $folder/reset_gates.vvp \
    benches/seq_reset_tb.sv {*}$netlist

# RUN
foreach name $benches {
    step $folder/bench_$name.log vvp -n $folder/bench_$name.vvp +model_params=[file normalize $params]
}
foreach name {rtl gates} {
    step $folder/reset_${name}_low.log vvp -n $folder/reset_$name.vvp
    step $folder/reset_${name}_high.log vvp -n $folder/reset_$name.vvp +clock_stopped_high
}

report $folder
