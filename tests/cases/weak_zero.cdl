* S2 of eg_rhllat_1 at Q = 1 on its own: TP2 off above it, TP6 passing it down to F5 at 0 V
.SUBCKT weak_zero S2 S1 S3 F5 VDD VSS
*.PININFO S2:O S1:I S3:I F5:I VDD:B VSS:B
MTP2 S2 S1 VDD VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 m=1
MTP6 S2 S3 F5 VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 m=1
.ENDS
