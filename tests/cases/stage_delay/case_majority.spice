* case_majority, one mirror majority stage in the form that signoff extract writes, written for tests/stage_delay.test
.subckt case_majority Y A B C VDD VSS
X0 pullup_or A__t0 VDD VDD sg13_lv_pmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X1 pullup_or B__t0 VDD VDD sg13_lv_pmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X2 Y__t0 C__t0 pullup_or VDD sg13_lv_pmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X3 pullup_and A__t0 VDD VDD sg13_lv_pmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X4 Y__t0 B__t0 pullup_and VDD sg13_lv_pmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X5 pulldown_or A__t1 VSS VSS sg13_lv_nmos ad=0.13p pd=1.05u as=0.13p ps=1.05u w=0.64u l=0.13u pre_layout=0
X6 pulldown_or B__t1 VSS VSS sg13_lv_nmos ad=0.13p pd=1.05u as=0.13p ps=1.05u w=0.64u l=0.13u pre_layout=0
X7 Y__t1 C__t1 pulldown_or VSS sg13_lv_nmos ad=0.13p pd=1.05u as=0.13p ps=1.05u w=0.64u l=0.13u pre_layout=0
X8 pulldown_and A__t1 VSS VSS sg13_lv_nmos ad=0.13p pd=1.05u as=0.13p ps=1.05u w=0.64u l=0.13u pre_layout=0
X9 Y__t1 B__t1 pulldown_and VSS sg13_lv_nmos ad=0.13p pd=1.05u as=0.13p ps=1.05u w=0.64u l=0.13u pre_layout=0
Rw0 A A__t0 15
Rw1 A A__t1 15
Rw2 B B__t0 15
Rw3 B B__t1 15
Rw4 C C__t0 15
Rw5 C C__t1 15
Rw6 Y Y__t0 9
Rw7 Y Y__t1 9
Cw0 Y VSS 5e-16
Cw1 Y__t0 C__t0 1e-16
Cw2 C VSS 3e-16
Cw3 pullup_or VDD 1e-16
Cw4 pulldown_or VSS 1e-16
.ends case_majority
