* A resistor without a value, written for the reader tests
.subckt garbled_parasitic Y A VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
Rw0 Y Y__a_1t0 ten
.ends
