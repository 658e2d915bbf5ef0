* eg_tiel_1: L_LO = 0
.SUBCKT eg_tiel_1 L_LO VDD VSS
*.PININFO L_LO:O VDD:B VSS:B
MN0 L_LO HI VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
MP0 HI L_LO VDD VDD sg13_hv_pmos w=0.30u l=0.45u ng=1 m=1
.ENDS
