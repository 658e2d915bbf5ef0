* eg_rhllat_1: Q = D while CLK = 0, held while CLK = 1
.SUBCKT eg_rhllat_1 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B

* CLOCK AND DATA BUFFERS
MI1P CLKN CLK VDD VDD sg13_hv_pmos w=0.90u l=0.45u ng=1 m=1
MI1N CLKN CLK VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MI2P DN D VDD VDD sg13_hv_pmos w=0.90u l=0.45u ng=1 m=1
MI2N DN D VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
* I3 drives the transmission gate and all four writers. Its PMOS is three full fingers so that
* DBUF stays high while TW4 and TW8 lift S4 and S8 against TN6-TN2 and TN14-TN10; at 1.45 um
* a 1 is not written at ss.
MI3P DBUF DN VDD VDD sg13_hv_pmos w=2.70u l=0.45u ng=3 m=1
MI3N DBUF DN VSS VSS sg13_hv_nmos w=0.94u l=0.45u ng=2 m=1

* CELL-1 MODULE
* TC1 and TC7 cut the holders TP1 and TP7 from VDD while CLK = 0. Held on, TP1 and TP7 stall S1
* and S5 near 2.3 V against the PMOS writers while a 0 is written over a long-held 1, and the
* write then waits on currents below threshold: 54.9 ns of low phase at ss, 3.0 V and 25 C.
MTC1 F17 CLKN VDD VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 m=1
MTP1 S1 S2 F17 VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 m=1
MTP2 S2 S1 VDD VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 m=1
* TP3, TP4, TP9 and TP10 are W/L = 2.5 in two fingers, because their gates sit at a weak zero.
MTP3 S3 S5 VDD VDD sg13_hv_pmos w=1.125u l=0.45u ng=2 m=1
MTP4 S4 S6 VDD VDD sg13_hv_pmos w=1.125u l=0.45u ng=2 m=1
MTP5 S1 S4 F1 VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 m=1
MTP6 S2 S3 F5 VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 m=1
MTN7 F1 S2 F2 VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MTN3 F2 S3 VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MTN8 F5 S1 F6 VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MTN4 F6 S4 VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MTN5 S3 S4 F3 VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MTN1 F3 S8 VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MTN6 S4 S3 F4 VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MTN2 F4 S7 VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1

* CELL-2 MODULE
MTC7 F18 CLKN VDD VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 m=1
MTP7 S5 S6 F18 VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 m=1
MTP8 S6 S5 VDD VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 m=1
MTP9 S7 S1 VDD VDD sg13_hv_pmos w=1.125u l=0.45u ng=2 m=1
MTP10 S8 S2 VDD VDD sg13_hv_pmos w=1.125u l=0.45u ng=2 m=1
MTP11 S5 S8 F7 VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 m=1
MTP12 S6 S7 F11 VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 m=1
MTN15 F7 S6 F8 VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MTN11 F8 S7 VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MTN16 F11 S5 F12 VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MTN12 F12 S8 VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MTN13 S7 S8 F9 VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MTN9 F9 S4 VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MTN14 S8 S7 F10 VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MTN10 F10 S3 VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1

* CLOCKED C-ELEMENT ON Q
MTP13 F13 S3 VDD VDD sg13_hv_pmos w=0.90u l=0.45u ng=1 m=1
MTP14 F14 S7 F13 VDD sg13_hv_pmos w=0.90u l=0.45u ng=1 m=1
MTP15 Q CLKN F14 VDD sg13_hv_pmos w=0.90u l=0.45u ng=1 m=1
MTN17 Q CLK F15 VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MTN18 F15 S3 F16 VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MTN19 F16 S7 VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1

* TRANSMISSION GATE
MTP20 Q CLK DBUF VDD sg13_hv_pmos w=0.90u l=0.45u ng=1 m=1
MTN20 Q CLKN DBUF VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1

* WRITERS
MTP16 S1 CLK DBUF VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 m=1
MTP17 S4 CLK DBUF VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 m=1
MTP18 S5 CLK DBUF VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 m=1
MTP19 S8 CLK DBUF VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 m=1
* TW4 and TW8 make the writers of S4 and S8 full transmission gates. TP17 and TP19 alone stop
* S4 and S8 near 0.4 V against the NMOS stacks below them, so a 1 is never written. S4 and S8
* already carry NMOS diffusion, so no node changes its sensitivity.
MTW4 S4 CLKN DBUF VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MTW8 S8 CLKN DBUF VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
.ENDS
