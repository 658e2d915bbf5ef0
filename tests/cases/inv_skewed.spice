* Inverter with a weak PMOS, for tests of the characteriser
.subckt inv_skewed A Y VDD VSS
X0 Y A VDD VDD sg13_hv_pmos ad=0.1095p pd=1.33u as=0.1095p ps=1.33u w=0.3u l=0.45u pre_layout=0
X1 Y A VSS VSS sg13_hv_nmos ad=0.365p pd=2.73u as=0.365p ps=2.73u w=1.0u l=0.45u pre_layout=0
.ends inv_skewed
