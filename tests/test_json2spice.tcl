# NETLIST CONVERSION
set output $scratch/good.spice
lassign [run_tool tclsh scripts/json2spice.tcl tests/cases/netlist_good.json tests/cases/kit_cells.spice top $output] status text
check json2spice_runs [expr {$status == 0}] $text
set netlist [read_file $output]
check json2spice_ports [string match "*.subckt top a b y VDD VSS*" $netlist]

# Kit order puts Y first; the JSON lists A_N before Y, so a swap would show.
check json2spice_inverter_order [regexp {\nX\d+ n4 a VDD VSS sg13g2_inv_1\n} $netlist] $netlist
check json2spice_nand_order [regexp {\nX\d+ y n4 b VDD VSS sg13g2_nand2b_1\n} $netlist] $netlist
check json2spice_ends [string match "*.ends top*" $netlist]

foreach {case expected} {
    netlist_unknown_cell "is not in"
    netlist_constant "tied to constant"
    netlist_garbled "not valid JSON"
    netlist_missing "cannot read"
} {
    lassign [run_tool tclsh scripts/json2spice.tcl tests/cases/$case.json tests/cases/kit_cells.spice top $scratch/$case.spice] status text
    check json2spice_rejects_$case [expr {$status != 0 && [string match "*$expected*" $text]}] $text
}

lassign [run_tool tclsh scripts/json2spice.tcl tests/cases/netlist_good.json tests/cases/kit_cells.spice other $scratch/other.spice] status text
check json2spice_rejects_missing_module [expr {$status != 0 && [string match "*not in*" $text]}] $text
