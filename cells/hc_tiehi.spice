* hc_tiehi: 3.3 V tie-high, the PMOS gate held low by a diode-connected NMOS
.subckt hc_tiehi Y VDD VSS
MN0 lo lo VSS VSS sg13_hv_nmos w=0.305u l=0.45u ng=1 m=1
MP0 Y lo VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
.ends hc_tiehi
