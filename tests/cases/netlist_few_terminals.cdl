* a device with no bulk terminal
.SUBCKT netlist_few_terminals A Y VDD VSS
MN0 Y A VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=0.90u l=0.45u ng=1 m=1
.ENDS
