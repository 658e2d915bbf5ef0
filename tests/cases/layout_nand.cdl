* a two-input NAND whose NMOS stack has the inner node S, for the island planner
.SUBCKT layout_nand A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MNA Y A S VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MNB S B VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MPA Y A VDD VDD sg13_hv_pmos w=0.90u l=0.45u ng=1 m=1
MPB Y B VDD VDD sg13_hv_pmos w=0.90u l=0.45u ng=1 m=1
.ENDS layout_nand
