* hc_probe_nor3_x2: 3.3 V 3-input NOR of twice the X1 widths, so the series PMOS fold into two fingers each
.subckt hc_probe_nor3_x2 A B C Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1
MN1 Y B VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1
MN2 Y C VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1
MP0 p1 A VDD VDD sg13_hv_pmos w=4.4u l=0.45u ng=1 m=1
MP1 p2 B p1 VDD sg13_hv_pmos w=4.4u l=0.45u ng=1 m=1
MP2 Y C p2 VDD sg13_hv_pmos w=4.4u l=0.45u ng=1 m=1
.ends
