* hc_probe_full_adder: 3.3 V mirror full adder with output inverters (28 devices)
* CO = A.B + CI.(A + B), S = A ^ B ^ CI; con and sn are their complements.
.subckt hc_probe_full_adder A B CI S CO VDD VSS
* carry, pull-up
MP0 x1 A VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP1 x1 B VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP2 con CI x1 VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP3 x2 A VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP4 con B x2 VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
* carry, pull-down
MN0 y1 A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN1 y1 B VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN2 con CI y1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN3 y2 A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN4 con B y2 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
* sum, pull-up
MP5 x3 A VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP6 x3 B VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP7 x3 CI VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP8 sn con x3 VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP9 x4 A VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP10 x5 B x4 VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP11 sn CI x5 VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
* sum, pull-down
MN5 y3 A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN6 y3 B VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN7 y3 CI VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN8 sn con y3 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN9 y4 A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN10 y5 B y4 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN11 sn CI y5 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
* output inverters
MP12 S sn VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MN12 S sn VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP13 CO con VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MN13 CO con VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
.ends
