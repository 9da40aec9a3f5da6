* A stage with no pull-up, written for the logic tests
.subckt pulldown_only Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
.ends
