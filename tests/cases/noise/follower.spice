* A stage whose output follows its input, written for the state tests
.subckt follower Y A VDD VSS
X0 VDD A Y VSS sg13_lv_nmos w=0.64u l=0.13u
X1 Y A VSS VDD sg13_lv_pmos w=1u l=0.13u
.ends
