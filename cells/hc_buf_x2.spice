* hc_buf_x2: 3.3 V buffer, X1 first stage and X2 output stage
.subckt hc_buf_x2 A Y VDD VSS
MN0 an A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP0 an A VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MN1 Y an VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=2 m=1
MP1 Y an VDD VDD sg13_hv_pmos w=4.4u l=0.45u ng=2 m=1
.ends hc_buf_x2
