* hc_inv_x1 with the width of the PMOS misspelt
.subckt hc_inv_x1 A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos wdith=2.2u l=0.45u ng=1 m=1
.ends
