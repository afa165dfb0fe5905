* hc_inv_x4: 3.3 V inverter, four times the X1 drive
.subckt hc_inv_x4 A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=8.8u l=0.45u ng=1 m=1
.ends hc_inv_x4
