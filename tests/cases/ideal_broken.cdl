* The latches of ideal_latch.cdl with a behavioural source that ngspice cannot evaluate
.SUBCKT ideal_broken D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B

* N1: 100 fF with both diffusion types, drives Q
MN1 N1 VSS VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MP1 N1 VDD VDD VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 m=1
CN1 N1 VSS 100f
BK1 K1 VSS V=v(VDD)/2*(1+tanh(100*(v(N1)-v(VDD)/2)))
RK1 N1 K1 500k
BW1 N1 VSS I=(v(N1)-v(D))*1e-4*(1-v(CLK)/v(VDD))
BQ Q VSS V=nosuchfunction(v(K1))

* N2: 50 fF with NMOS diffusion alone
MN2 N2 VSS VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
CN2 N2 VSS 50f
BK2 K2 VSS V=v(VDD)/2*(1+tanh(100*(v(N2)-v(VDD)/2)))
RK2 N2 K2 1meg
BW2 N2 VSS I=(v(N2)-v(D))*1e-4*(1-v(CLK)/v(VDD))

* N3: 50 fF with PMOS diffusion alone, holding the complement of D
MP3 N3 VDD VDD VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 m=1
CN3 N3 VSS 50f
BK3 K3 VSS V=v(VDD)/2*(1+tanh(100*(v(N3)-v(VDD)/2)))
RK3 N3 K3 1meg
BW3 N3 VSS I=(v(N3)-v(VDD)+v(D))*1e-4*(1-v(CLK)/v(VDD))
.ENDS ideal_broken
