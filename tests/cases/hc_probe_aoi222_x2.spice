* hc_probe_aoi222_x2: 3.3 V AND-OR-invert of three pairs at twice the X1 drive (24 devices)
* Y = !(A1 & A2 | B1 & B2 | C1 & C2); every device of the X1 gate is two devices in parallel.
.subckt hc_probe_aoi222_x2 A1 A2 B1 B2 C1 C2 Y VDD VSS
* pull-down, three series pairs
MN0 Y A1 n1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN1 Y A1 n1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN2 n1 A2 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN3 n1 A2 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN4 Y B1 n2 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN5 Y B1 n2 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN6 n2 B2 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN7 n2 B2 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN8 Y C1 n3 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN9 Y C1 n3 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN10 n3 C2 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN11 n3 C2 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
* pull-up, three parallel pairs in series
MP0 p1 A1 VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP1 p1 A1 VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP2 p1 A2 VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP3 p1 A2 VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP4 p2 B1 p1 VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP5 p2 B1 p1 VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP6 p2 B2 p1 VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP7 p2 B2 p1 VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP8 Y C1 p2 VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP9 Y C1 p2 VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP10 Y C2 p2 VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP11 Y C2 p2 VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
.ends
