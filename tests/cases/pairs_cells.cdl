* Schematics of the small layouts of tests/cases/pairs_layouts.tcl, for the pairs QA
.SUBCKT qa_gap_200 G A B VSS
*.PININFO G:I A:O B:O VSS:B
MMA A G VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MMB B G VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
.ENDS qa_gap_200

.SUBCKT qa_gap_199 G A B VSS
*.PININFO G:I A:O B:O VSS:B
MMA A G VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MMB B G VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
.ENDS qa_gap_199

.SUBCKT qa_open_300 G A B VSS
*.PININFO G:I A:O B:O VSS:B
MMA A G VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MMB B G VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
.ENDS qa_open_300

.SUBCKT qa_short_strip G A B VSS
*.PININFO G:I A:O B:O VSS:B
MMA A G VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MMB B G VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
.ENDS qa_short_strip

* The writer MW conducts both ways, and this order names S its drain
.SUBCKT qa_writer CLK G S Y DBUF VDD
*.PININFO CLK:I G:I S:O Y:O DBUF:B VDD:B
MMW S CLK DBUF VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 m=1
MMY Y G VDD VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 m=1
.ENDS qa_writer

.SUBCKT qa_unequal G A B C D VSS
*.PININFO G:I A:O B:O C:O D:O VSS:B
MMA A G VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MMB B G VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MMC C G VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MMD D G VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
.ENDS qa_unequal

.SUBCKT qa_bands G A B VDD VSS
*.PININFO G:I A:O B:O VDD:B VSS:B
MMAN A G VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MMAP A G VDD VDD sg13_hv_pmos w=0.90u l=0.45u ng=1 m=1
MMB B G VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
.ENDS qa_bands

.SUBCKT qa_facing_apart S3 S7 S4 F4 VSS
*.PININFO S3:I S7:I S4:O F4:O VSS:B
MMN6 S4 S3 F4 VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MMN2 F4 S7 VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
.ENDS qa_facing_apart

.SUBCKT qa_facing_shared S3 S7 S4 F4 VSS
*.PININFO S3:I S7:I S4:O F4:O VSS:B
MMN6 S4 S3 F4 VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MMN2 F4 S7 VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
.ENDS qa_facing_shared

* The layout gates MB by G
.SUBCKT qa_mismatch G H A B VSS
*.PININFO G:I H:I A:O B:O VSS:B
MMA A G VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MMB B H VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
.ENDS qa_mismatch
