.SUBCKT case_poly_pin Y A VDD VSS
*.PININFO Y:O A:I VDD:B VSS:B
.ENDS
