** Two-input NAND with the pins in symbol order
.SUBCKT case_nand Y A B VDD VSS
*.PININFO Y:O A:I B:I VDD:B VSS:B
.ENDS
