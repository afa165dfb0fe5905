* hc_series2_gate: the series node also drives a gate
.subckt hc_series2_gate A B Y Z VDD VSS
MN0 Y A net1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN1 VSS B net1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN2 Z net1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
.ends
