* hc_probe_ao24_static: 3.3 V NCL AO2-of-4 gate in the static topology (20 devices)
* Q rises when A and B or C and D are 1 and falls when all four are 0, otherwise it holds.
.subckt hc_probe_ao24_static A B C D Q VDD VSS
* reset
MP0 r1 A VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP1 r2 B r1 VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP2 r3 C r2 VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP3 qn D r3 VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
* set: A.B + C.D
MN0 qn A s1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN1 s1 B VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN2 qn C s2 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN3 s2 D VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
* hold0: (A + B).(C + D) in series with Q
MP4 h1 A VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
MP5 h1 B VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
MP6 h0 C h1 VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
MP7 h0 D h1 VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
MP8 qn Q h0 VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
* hold1: A+B+C+D in series with Q
MN4 g0 A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN5 g0 B VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN6 g0 C VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN7 g0 D VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN8 qn Q g0 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
* output inverter
MP9 Q qn VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MN9 Q qn VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
.ends
