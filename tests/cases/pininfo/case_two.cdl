** A helper subcircuit before the cell, each with its own .PININFO
.SUBCKT case_helper Z C VDD VSS
*.PININFO Z:B C:O VDD:B VSS:B
.ENDS
.SUBCKT case_buf X A VDD VSS
*.PININFO X:O A:I VDD:B VSS:B
.ENDS
