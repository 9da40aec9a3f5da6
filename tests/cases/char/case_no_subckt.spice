* case_no_subckt, a netlist whose subcircuit line is missing
X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends case_inv_1
