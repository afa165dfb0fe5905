* hc_tiehi stand-in with a minimum output PMOS, too weak for the tie_levels row
.subckt hc_tiehi Y VDD VSS
XMN0 lo lo VSS VSS sg13_hv_nmos w=0.305u l=0.45u ng=1 m=1
XMP0 Y lo VDD VDD sg13_hv_pmos w=0.305u l=0.45u ng=1 m=1
.ends hc_tiehi
