* Two inverters in a row, written for the stage tests
.subckt buffer Y A VDD VSS
X0 mid__a_1t0 A VDD VDD sg13_lv_pmos w=1u l=0.13u
X1 mid A__label1xt0 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X2 Y mid VDD VDD sg13_lv_pmos w=1u l=0.13u
X3 Y mid__a_1t0 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
Rw0 mid mid__a_1t0 12.5
Rw1 A A__label1xt0 10.0
Cw0 mid VSS 1e-16
.ends
