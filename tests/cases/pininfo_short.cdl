* pin B has no direction
.SUBCKT eg_case_2 A B Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS
