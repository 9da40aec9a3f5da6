** Two-input NAND with the pins in symbol order
.SUBCKT case_nand Y A B VDD VSS
*.PININFO Y:O A:I B:I VDD:B VSS:B
MN1 Y A n1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN2 n1 B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP1 Y A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MP2 Y B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ENDS
