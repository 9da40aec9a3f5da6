* A pass device joins two stage outputs, written for the stage tests
.subckt two_outputs Y Z A VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X2 Y A Z VSS sg13_lv_nmos w=0.64u l=0.13u
.ends
