* eg_fill_1: one site of rails, wells and implants
.SUBCKT eg_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
