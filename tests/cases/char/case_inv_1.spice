* case_inv_1, an inverter in the form that signoff extract writes
.subckt case_inv_1 Y A VDD VSS
X0 Y__t0 A__t0 VDD VDD sg13_lv_pmos ad=0.3p pd=2.7u as=0.3p ps=2.7u w=1.12u l=0.13u pre_layout=0
X1 Y__t1 A__t1 VSS VSS sg13_lv_nmos ad=0.2p pd=2.0u as=0.2p ps=2.0u w=0.74u l=0.13u pre_layout=0
Rw0 Y Y__t0 10
Rw1 Y Y__t1 10
Rw2 A A__t0 15
Rw3 A A__t1 15
Cw0 Y VSS 0.5f
Cw1 A VSS 0.3f
.ends case_inv_1
