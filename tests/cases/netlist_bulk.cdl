* NB is a bulk terminal alone and A a gate alone
.SUBCKT netlist_bulk A Y VDD VSS NB
*.PININFO A:I Y:O VDD:B VSS:B NB:B
MN0 Y A VSS NB sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=0.90u l=0.45u ng=1 m=1
Cload Y VSS 1f
Rbias NB VSS 1k
.ENDS
