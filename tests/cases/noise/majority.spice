* One mirror majority stage whose inputs are all pins, written for the stage tests
.subckt majority Y A B C VDD VSS
X0 pullup_or A VDD VDD sg13_lv_pmos w=1u l=0.13u
X1 pullup_or B VDD VDD sg13_lv_pmos w=1u l=0.13u
X2 Y C pullup_or VDD sg13_lv_pmos w=1u l=0.13u
X3 pullup_and A VDD VDD sg13_lv_pmos w=1u l=0.13u
X4 Y__a_2t0 B pullup_and VDD sg13_lv_pmos w=1u l=0.13u
X5 pulldown_or A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X6 pulldown_or B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X7 Y C pulldown_or VSS sg13_lv_nmos w=0.64u l=0.13u
X8 pulldown_and A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X9 Y B pulldown_and VSS sg13_lv_nmos w=0.64u l=0.13u
Rw0 Y Y__a_2t0 9.0
Cw0 Y VSS 5e-16
.ends
