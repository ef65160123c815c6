.subckt top DL DLB VDD VSS
XSA DL DLB VDD VSS block
* DATA-LINE WIRE
CDL DL VSS 25.6f
CDLB DLB VSS 25.6f
.ends top
