* hc_inv_x1 with a source area, which the kit devices declare and the layout does not carry
.subckt hc_inv_x1 A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
+ as=0.5p
MP0 Y A VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
.ends
