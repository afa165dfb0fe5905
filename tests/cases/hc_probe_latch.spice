* hc_probe_latch: 3.3 V D latch, transparent while EN is high
* input transmission gate, storage inverter, clocked feedback inverter, output inverter
.subckt hc_probe_latch D EN Q VDD VSS
MN0 enb EN VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP0 enb EN VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MN1 m EN D VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP1 m enb D VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MN2 mb m VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP2 mb m VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MN3 f1 mb VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN4 m enb f1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP3 f2 mb VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP4 m EN f2 VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MN5 Q mb VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP5 Q mb VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
.ends
