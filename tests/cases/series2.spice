* hc_series2: two NMOS in series, MN1 written with drain and source swapped
.subckt hc_series2 A B Y VDD VSS
MN0 Y A net1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN1 VSS B net1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
.ends
