.subckt top DL DLB VDD VSS
XSA DL DLB VDD VSS block
* DATA-LINE WIRE
CDL DL VSS 25.6f
CDLB DLB VSS 25.6f
* WIRE BETWEEN BLOCKS
CWLEN WLEN VSS 27.5f    $ 137.5 um
CSAE SAE VSS 6f
.ends top
