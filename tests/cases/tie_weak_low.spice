* hc_tielo stand-in with a minimum-width output NMOS of twice the template length, too weak for the
* tie_levels row (one of the template length still meets it)
.subckt hc_tielo Y VDD VSS
XMP0 hi hi VDD VDD sg13_hv_pmos w=0.305u l=0.45u ng=1 m=1
XMN0 Y hi VSS VSS sg13_hv_nmos w=0.305u l=0.9u ng=1 m=1
.ends hc_tielo
