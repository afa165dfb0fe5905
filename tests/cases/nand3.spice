* hc_nand3_x1: 3.3 V 3-input NAND, three NMOS in series
.subckt hc_nand3_x1 A B C Y VDD VSS
MN0 Y A net1 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1
MN1 net1 B net2 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1
MN2 net2 C VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP1 Y B VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP2 Y C VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
.ends
