* an inverter whose PMOS is given as two devices in parallel through m=2
.SUBCKT layout_multiplier A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MP1 Y A VDD VDD sg13_hv_pmos w=0.90u l=0.45u ng=1 m=2
.ENDS layout_multiplier
