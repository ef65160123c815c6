.subckt sram256 CLK RA0 RA1 RA2 RA3 CA0 CA1 CA2 CA3 WE DIN DOUT VDD VSS

* CONTROL AND TIMING
XCTRL CLK RA0 RA1 RA2 RA3 CA0 CA1 CA2 CA3 WE DIN SAE SADONE RAQ0 RAQ1 RAQ2 RAQ3 CAQ0 CAQ1 CAQ2 CAQ3
+ WEQ DINQ PREB WLEN WEN VDD VSS ctrl
XREP WLEN WEQ PREB SAE VDD VSS replica

* ROWS
* rowdec drives a global wordline and its complement per row; the local gates in the array open the
* group that colmux selects.
XDEC RAQ0 RAQ1 RAQ2 RAQ3 WLEN GWL0 GWL1 GWL2 GWL3 GWL4 GWL5 GWL6 GWL7 GWL8 GWL9 GWL10 GWL11 GWL12
+ GWL13 GWL14 GWL15 GWLB0 GWLB1 GWLB2 GWLB3 GWLB4 GWLB5 GWLB6 GWLB7 GWLB8 GWLB9 GWLB10 GWLB11 GWLB12
+ GWLB13 GWLB14 GWLB15 VDD VSS rowdec
XARR BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4
+ BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 GWL0 GWL1 GWL2 GWL3 GWL4 GWL5 GWL6
+ GWL7 GWL8 GWL9 GWL10 GWL11 GWL12 GWL13 GWL14 GWL15 GWLB0 GWLB1 GWLB2 GWLB3 GWLB4 GWLB5 GWLB6 GWLB7
+ GWLB8 GWLB9 GWLB10 GWLB11 GWLB12 GWLB13 GWLB14 GWLB15 GSB0 GSB1 GSB2 GSB3 VDD VSS array16

* COLUMNS AND DATA PATH
XPWD BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4
+ BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 DL DLB PREB LOWB0 LOWB1 LOWB2 LOWB3
+ CAQ2 CAQ3 WEN DINQ VDD VSS prech_wd
XMUX BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4
+ BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 CAQ0 CAQ1 CAQ2 CAQ3 WLEN PREB DL DLB
+ GSB0 GSB1 GSB2 GSB3 LOWB0 LOWB1 LOWB2 LOWB3 VDD VSS colmux
XSA DL DLB SAE WEQ DOUT SADONE VDD VSS sense_amp

* DATA-LINE WIRE
* Estimated at 0.2 fF/um across the drawn array's 137.5 um, until the macro is drawn.
CDL DL VSS 27.5f
CDLB DLB VSS 27.5f
.ends sram256
