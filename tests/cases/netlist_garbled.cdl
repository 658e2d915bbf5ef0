* a parameter with no value
.SUBCKT netlist_garbled A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=0.90u l ng=1 m=1
.ENDS
