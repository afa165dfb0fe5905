* hc_tap: well and substrate ties only
.subckt hc_tap VDD VSS
.ends
