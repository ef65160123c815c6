.subckt top DL DLB VDD VSS
CDL DL VSS 25.6f
CDLB DLB VSS 12.8f
.ends top
