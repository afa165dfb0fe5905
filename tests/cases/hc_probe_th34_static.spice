* hc_probe_th34_static: 3.3 V NCL 3-of-4 gate in the static topology (28 devices)
* Q rises when three of A, B, C and D are 1 and falls when all four are 0, otherwise it holds.
.subckt hc_probe_th34_static A B C D Q VDD VSS
* reset
MP0 r1 A VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP1 r2 B r1 VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP2 r3 C r2 VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP3 qn D r3 VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
* set: A.B.(C+D) + C.D.(A+B)
MN0 qn A s1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN1 s1 B s2 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN2 s2 C VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN3 s2 D VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN4 qn C s3 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN5 s3 D s4 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN6 s4 A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN7 s4 B VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
* hold0: (A + B + C.D).(C + D + A.B) in series with Q
MP4 h1 A VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
MP5 h1 B VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
MP6 h2 C VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
MP7 h1 D h2 VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
MP8 h0 C h1 VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
MP9 h0 D h1 VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
MP10 h3 A h1 VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
MP11 h0 B h3 VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
MP12 qn Q h0 VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
* hold1: A+B+C+D in series with Q
MN8 g0 A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN9 g0 B VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN10 g0 C VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN11 g0 D VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN12 qn Q g0 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
* output inverter
MP13 Q qn VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MN13 Q qn VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
.ends
