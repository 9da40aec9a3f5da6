* case_ports, a subcircuit whose ports are not the cell's
.subckt case_inv_1 Y A VDD
X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends case_inv_1
