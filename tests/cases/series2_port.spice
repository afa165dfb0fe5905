* hc_series2_port: the series node is also a port
.subckt hc_series2_port A B Y net1 VDD VSS
MN0 Y A net1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN1 VSS B net1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
.ends
