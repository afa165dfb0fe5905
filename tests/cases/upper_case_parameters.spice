* hc_inv_x1 with its parameters in upper case
.subckt hc_inv_x1 A Y VDD VSS
XMN0 Y A VSS VSS sg13_hv_nmos W=1.0u L=0.45u NG=1 M=1
MP0 Y A VDD VDD sg13_hv_pmos W=2.2u l=0.45u Ng=1 m=1
.ends
