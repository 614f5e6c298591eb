# Writes a copy of the kit's standard-cell Verilog that Icarus can compile.
# Usage: tclsh scripts/icarus_cells.tcl CELLS.v OUT.v

proc fail {message} {
    puts stderr "icarus_cells: $message"
    exit 1
}

if {$argc != 2} { fail "usage: tclsh scripts/icarus_cells.tcl CELLS.v OUT.v" }
lassign $argv source target
if {[catch {open $source r} channel]} { fail "cannot read $source" }
set text [read $channel]
close $channel

set modules [regexp -all {(?n)^\s*module\s} $text]
if {$modules == 0} { fail "$source holds no module" }
if {[regexp -all {\mspecify\M} $text] != [regexp -all {\mendspecify\M} $text]} {
    fail "$source has an unclosed specify block"
}

# TIMING BLOCKS
# Icarus rejects the kit's 'ifnone' edge paths, and the timing checks are what drive the
# delayed_ copies of the inputs. Both go, and each cell reads its own inputs instead.
regsub -all {\mspecify\M.*?\mendspecify\M} $text {} text
regsub -all {\mdelayed_(\w+)} $text {\1} text

if {[regexp -all {(?n)^\s*module\s} $text] != $modules} { fail "$source lost a module in the copy" }
set channel [open $target w]
puts -nonewline $channel $text
close $channel
