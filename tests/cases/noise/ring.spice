* Two cross-coupled inverters, written for the stage tests
.subckt ring Y A VDD VSS
X0 Y Z VDD VDD sg13_lv_pmos w=1u l=0.13u
X1 Y Z VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X2 Z Y VDD VDD sg13_lv_pmos w=1u l=0.13u
X3 Z Y VSS VSS sg13_lv_nmos w=0.64u l=0.13u
.ends
