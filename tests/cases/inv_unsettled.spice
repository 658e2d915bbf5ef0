* Inverter whose high output stops at 85 % of the supply
.subckt inv_unsettled A Y VDD VSS
E1 drive VSS VDD A 0.85
R1 drive Y 10k
.ends inv_unsettled
