.subckt sram256 CLK RA0 RA1 RA2 RA3 CA0 CA1 CA2 CA3 WE DIN DOUT VDD VSS

* CONTROL AND TIMING
XCTRL CLK RA0 RA1 RA2 RA3 CA0 CA1 CA2 CA3 WE DIN SAE SADONE RAQ0 RAQ1 RAQ2 RAQ3 CAQ0 CAQ1 CAQ2 CAQ3
+ WEQ DINQ PREB WLEN WEN VDD VSS ctrl
XREP WLEN PREB SAE VDD VSS replica

* ROWS
XDEC RAQ0 RAQ1 RAQ2 RAQ3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDD VSS rowdec
XARR BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4
+ BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8
+ WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS array16

* COLUMNS AND DATA PATH
XPWD BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4
+ BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 DL DLB PREB WEN DINQ VDD VSS prech_wd
XMUX BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4
+ BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 CAQ0 CAQ1 CAQ2 CAQ3 WLEN DL DLB VDD
+ VSS colmux
XSA DL DLB SAE WEQ DOUT SADONE VDD VSS sense_amp

* DATA-LINE WIRE
* Estimated at 0.2 fF/um across the 16 drawn columns of 8.01 um, until the macro is drawn.
CDL DL VSS 25.6f
CDLB DLB VSS 25.6f
.ends sram256
