* hc_tap: NWell tie to VDD and substrate tie to VSS
.subckt hc_tap VDD VSS
.ends hc_tap
