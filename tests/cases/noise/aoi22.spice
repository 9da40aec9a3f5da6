* One and-or-invert stage of two pairs, written for the stage tests
.subckt aoi22 Y A B C D VDD VSS
X0 pullup A VDD VDD sg13_lv_pmos w=1u l=0.13u
X1 pullup B VDD VDD sg13_lv_pmos w=1u l=0.13u
X2 Y C pullup VDD sg13_lv_pmos w=1u l=0.13u
X3 Y D pullup VDD sg13_lv_pmos w=1u l=0.13u
X4 Y A pulldown_ab VSS sg13_lv_nmos w=0.64u l=0.13u
X5 pulldown_ab B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X6 Y C pulldown_cd VSS sg13_lv_nmos w=0.64u l=0.13u
X7 pulldown_cd D VSS VSS sg13_lv_nmos w=0.64u l=0.13u
Cw0 Y VSS 5e-16
.ends
