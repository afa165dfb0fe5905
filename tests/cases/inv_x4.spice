* hc_inv_x4: 3.3 V inverter whose PMOS fingers are folded
.subckt hc_inv_x4 A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos m=1 w=4.00u l=450.00n ng=2
MP0 Y A VDD VDD sg13_hv_pmos m=1 w=8.80u l=450.00n ng=2
.ends
