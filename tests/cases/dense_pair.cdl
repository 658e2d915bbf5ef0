* Two nodes that flip an ideal latch together: A of 50 fF and B of 100 fF both follow K, which
* falls once their dips add up to half the supply, so the least flipping charge on B is
* C_B (VDD/2 - Q_A/C_A), 165 - 2 Q_A fC at tt
.SUBCKT dense_pair D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
MNA A VSS VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
CA A VSS 50f
BWA A VSS I=(v(A)-v(D))*1e-4*(1-v(CLK)/v(VDD))
RKA A K 10meg

MNB B VSS VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
CB B VSS 100f
BWB B VSS I=(v(B)-v(D))*1e-4*(1-v(CLK)/v(VDD))
RKB B K 10meg

BK K VSS V=v(VDD)/2*(1+tanh(100*(v(A)+v(B)-1.5*v(VDD))))
BQ Q VSS V=v(K)
.ENDS dense_pair
