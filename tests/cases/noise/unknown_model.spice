* A device of a model the study does not take, written for the reader tests
.subckt unknown_model Y A VDD VSS
X0 Y A VDD VDD sg13_hv_pmos w=1u l=0.45u
X1 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
.ends
