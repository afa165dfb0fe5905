* hc_inv_x1 with a parameter that the kit devices do not declare
.subckt hc_inv_x1 A Y VDD VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 nosuch=1
XMP0 Y A VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
.ends
