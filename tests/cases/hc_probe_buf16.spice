* hc_probe_buf16: 3.3 V buffer of sixteen times the X1 output stage, driven by a stage of four
* every device is folded into identical fingers of the X1 widths
.subckt hc_probe_buf16 A Y VDD VSS
MN0 an A VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=1 m=1
MP0 an A VDD VDD sg13_hv_pmos w=8.8u l=0.45u ng=1 m=1
MN1 Y an VSS VSS sg13_hv_nmos w=16.0u l=0.45u ng=1 m=1
MP1 Y an VDD VDD sg13_hv_pmos w=35.2u l=0.45u ng=1 m=1
.ends
