* two inverters in a chain, the second with a PMOS of two fingers, for the island planner
.SUBCKT layout_chain A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 X A VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MP1 X A VDD VDD sg13_hv_pmos w=0.90u l=0.45u ng=1 m=1
MN2 Y X VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MP2 Y X VDD VDD sg13_hv_pmos w=1.80u l=0.45u ng=2 m=1
.ENDS layout_chain
