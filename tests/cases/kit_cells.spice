* Two cells with the kit's port style, the output first and the supplies last.
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nand2b_1 Y A_N B VDD VSS
.ends
