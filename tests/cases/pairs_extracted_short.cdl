* An extracted netlist of qa_gap_200 that lacks the transistor of B
.SUBCKT qa_gap_200 G A B VSS
MMA A G VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
.ENDS qa_gap_200
