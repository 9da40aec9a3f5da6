* case_nand, a nand of A and C beside an inverter of B, written for tests/stage_delay.test
.subckt case_nand Y Z A B C VDD VSS
X0 Y__t0 A__t0 VDD VDD sg13_lv_pmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X1 Y__t0 C__t0 VDD VDD sg13_lv_pmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X2 Y__t1 C__t1 pulldown VSS sg13_lv_nmos ad=0.13p pd=1.05u as=0.13p ps=1.05u w=0.64u l=0.13u pre_layout=0
X3 pulldown A__t1 VSS VSS sg13_lv_nmos ad=0.13p pd=1.05u as=0.13p ps=1.05u w=0.64u l=0.13u pre_layout=0
X4 Z B VDD VDD sg13_lv_pmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X5 Z B VSS VSS sg13_lv_nmos ad=0.13p pd=1.05u as=0.13p ps=1.05u w=0.64u l=0.13u pre_layout=0
Rw0 A A__t0 15
Rw1 A A__t1 15
Rw2 C C__t0 15
Rw3 C C__t1 15
Rw4 Y Y__t0 9
Rw5 Y Y__t1 9
Cw0 Y VSS 5e-16
Cw1 C VSS 3e-16
.ends case_nand
