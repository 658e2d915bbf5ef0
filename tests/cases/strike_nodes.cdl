* N touches NMOS diffusion alone and P touches PMOS diffusion alone. Each sits near mid-rail
* between a follower from one rail and a diode-connected load to the other, so a conducting
* path and not leakage sets it.
.SUBCKT strike_nmos VDD VSS
*.PININFO VDD:B VSS:B
MN0 VDD VDD N VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
MN1 N N VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
.ENDS

.SUBCKT strike_pmos VDD VSS
*.PININFO VDD:B VSS:B
MP0 VSS VSS P VDD sg13_hv_pmos w=0.30u l=0.45u ng=1 m=1
MP1 P P VDD VDD sg13_hv_pmos w=0.30u l=0.45u ng=1 m=1
.ENDS
