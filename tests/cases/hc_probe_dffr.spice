* hc_probe_dffr: 3.3 V D flip-flop on the rising edge of CLK with active-low reset RN (26 devices)
* master latch open while CLK is low, slave latch open while CLK is high, a NAND with RN in each
* latch so that RN low forces Q low, output inverter
* The slave samples m1, which the master's feedback holds low while RN is low, so both latches
* agree on the reset state and Q stays low when RN is released with CLK high.
.subckt hc_probe_dffr D CLK RN Q VDD VSS
* clock
MN0 ckb CLK VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP0 ckb CLK VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MN1 ck ckb VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP1 ck ckb VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
* master
MN2 m1 ckb D VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP2 m1 ck D VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MN3 mb m1 n1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN4 n1 RN VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP3 mb m1 VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP4 mb RN VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MN5 f1 mb VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN6 m1 ck f1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP5 f2 mb VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP6 m1 ckb f2 VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
* slave
MN7 s1 ck m1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP7 s1 ckb m1 VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MN8 sb s1 n2 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN9 n2 RN VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP8 sb s1 VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP9 sb RN VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MN10 f3 sb VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN11 s1 ckb f3 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP10 f4 sb VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
MP11 s1 ck f4 VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
* output
MN12 Q sb VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP12 Q sb VDD VDD sg13_hv_pmos w=2.2u l=0.45u ng=1 m=1
.ends
