* hc_apart: two NMOS without a common diffusion net
.subckt hc_apart A B W Y Z VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN1 Z B W VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
.ends
