yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if {$argc != 1} {
    puts stderr "synth_seq: usage: yosys -c scripts/synth_seq.tcl -- OUT_FOLDER"
    exit 1
}
set out [lindex $argv 0]

file mkdir $out
read_liberty -lib $lib
read_verilog -sv rtl/seq.sv
synth -top seq -flatten
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge
stat -liberty $lib
check -assert
write_verilog -noattr $out/seq_syn.v
write_json $out/seq.json
