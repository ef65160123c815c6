.subckt top DL DLB VDD VSS
CDL DL VSS 25.6f
CDLB DLB VSS 1.28e-14
.ends top
