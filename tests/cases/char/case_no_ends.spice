* case_no_ends, a netlist cut off before its end
.subckt case_inv_1 Y A VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
