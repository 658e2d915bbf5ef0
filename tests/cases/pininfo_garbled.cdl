* garbled pin direction
.SUBCKT eg_case_1 A Y VDD VSS
*.PININFO A:I Y:X VDD:B VSS:B
.ENDS
