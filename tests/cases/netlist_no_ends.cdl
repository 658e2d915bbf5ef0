* the second cell is never closed
.SUBCKT netlist_closed A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.30u l=0.45u
.ENDS netlist_closed

.SUBCKT netlist_open A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.30u l=0.45u
MP0 Y A VDD VDD sg13_hv_pmos w=0.90u l=0.45u
