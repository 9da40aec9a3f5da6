.SUBCKT case_buf X A VDD VSS
*.PININFO X:O A:I VDD:B VSS:B
.ENDS
