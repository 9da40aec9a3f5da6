* case_buffer, two inverters in the form that signoff extract writes, written for tests/stage_delay.test
.subckt case_buffer Y A VDD VSS
X0 mid__t0 A__t0 VDD VDD sg13_lv_pmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X1 mid__t1 A__t0 VSS VSS sg13_lv_nmos ad=0.13p pd=1.05u as=0.13p ps=1.05u w=0.64u l=0.13u pre_layout=0
X2 Y__t0 mid VDD VDD sg13_lv_pmos ad=0.3p pd=2.7u as=0.3p ps=2.7u w=1.12u l=0.13u pre_layout=0
X3 Y__t1 mid VSS VSS sg13_lv_nmos ad=0.2p pd=2.0u as=0.2p ps=2.0u w=0.74u l=0.13u pre_layout=0
Rw0 mid mid__t0 10
Rw1 mid mid__t1 10
Rw2 A A__t0 15
Rw3 Y Y__t0 9
Rw4 Y Y__t1 9
Cw0 mid__t0 mid__t1 2e-16
Cw1 mid__t0 VSS 3e-16
Cw2 mid__t1 A__t0 1e-16
Cw3 Y__t0 mid 4e-17
Cw4 Y VSS 5e-16
.ends case_buffer
