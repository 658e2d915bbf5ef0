* an inverter with a PMOS of two fingers, written across continuation lines in lower case
.subckt netlist_fingers A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
* the PMOS band holds one finger of at most 0.90 um
MP0 Y A VDD VDD
+ sg13_hv_pmos w=1.125u l=0.45u
+ ng=2 m=1
.ends netlist_fingers
