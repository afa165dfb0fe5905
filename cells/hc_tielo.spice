* hc_tielo: 3.3 V tie-low, the NMOS gate held high by a diode-connected PMOS
.subckt hc_tielo Y VDD VSS
MP0 hi hi VDD VDD sg13_hv_pmos w=0.305u l=0.45u ng=1 m=1
MN0 Y hi VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
.ends hc_tielo
