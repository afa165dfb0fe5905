* hc_tiehi stand-in that holds its output low, as a tie-low does
.subckt hc_tiehi Y VDD VSS
XMP0 hi hi VDD VDD sg13_hv_pmos w=0.305u l=0.45u ng=1 m=1
XMN0 Y hi VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
.ends hc_tiehi
