** Ports of the majority cell in symbol order, without its devices
.SUBCKT scaddle_maj3_1 X A B C VDD VSS
*.PININFO X:O A:I B:I C:I VDD:B VSS:B
.ENDS
