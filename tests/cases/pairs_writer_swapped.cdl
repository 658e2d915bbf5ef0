* qa_writer of tests/cases/pairs_cells.cdl with the ends of the writer MW in the other order
.SUBCKT qa_writer CLK G S Y DBUF VDD
*.PININFO CLK:I G:I S:O Y:O DBUF:B VDD:B
MMW DBUF CLK S VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 m=1
MMY Y G VDD VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 m=1
.ENDS qa_writer
