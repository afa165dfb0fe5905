* hc_inv_x1 with a resistor in series with the output
.subckt hc_inv_x1 A Y VDD VSS
MN0 out A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP0 out A VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
R0 out Y 100
.ends
