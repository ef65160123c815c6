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

* WIRE BETWEEN BLOCKS
* Estimated at 0.2 fF/um until the macro is drawn. The array (137.5 x 30.5 um) has rowdec on its left,
* prech_wd and then colmux below it at the column pitch, and ctrl, replica and sense_amp in the corner
* below rowdec, about 30 um a side. A net that serves every column or group runs the array's width;
* one that stays in the corner, or ends at the near end of rowdec or the column periphery, runs 30 um.
* Lines inside a block (rowdec's predecode and WLEN run, colmux's LOWB and group lines) are in its own file;
* signoff/pending lists those inside colmux and prech_wd that carry none yet.
CDL DL VSS 27.5f        $ 137.5 um, sense_amp to the far column's mux
CDLB DLB VSS 27.5f      $ 137.5 um
CPREB PREB VSS 27.5f    $ 137.5 um, 16 columns' precharge, the data-line precharge, colmux's latch, replica
CWLEN WLEN VSS 27.5f    $ 137.5 um, colmux's four group gates; rowdec and replica at the near end
CWEN WEN VSS 27.5f      $ 137.5 um, the write driver and the four groups' clamp enables
CCAQ2 CAQ2 VSS 27.5f    $ 137.5 um, the group predecode of colmux and prech_wd at every group
CCAQ3 CAQ3 VSS 27.5f    $ 137.5 um
CCAQ0 CAQ0 VSS 6f       $ 30 um, colmux's lower predecode at its near end
CCAQ1 CAQ1 VSS 6f       $ 30 um
CRAQ0 RAQ0 VSS 6f       $ 30 um, rowdec's predecode at its lower end
CRAQ1 RAQ1 VSS 6f       $ 30 um
CRAQ2 RAQ2 VSS 6f       $ 30 um
CRAQ3 RAQ3 VSS 6f       $ 30 um
CDINQ DINQ VSS 6f       $ 30 um, the write driver beside sense_amp
CWEQ WEQ VSS 6f         $ 30 um, replica and sense_amp
CSAE SAE VSS 6f         $ 30 um, replica to sense_amp and ctrl
CSADONE SADONE VSS 6f   $ 30 um, sense_amp to ctrl
* GSB and every bitline pass prech_wd, about 10 um high, between the array and colmux.
CGSB0 GSB0 VSS 2f
CGSB1 GSB1 VSS 2f
CGSB2 GSB2 VSS 2f
CGSB3 GSB3 VSS 2f
CBL0 BL0 VSS 2f
CBLB0 BLB0 VSS 2f
CBL1 BL1 VSS 2f
CBLB1 BLB1 VSS 2f
CBL2 BL2 VSS 2f
CBLB2 BLB2 VSS 2f
CBL3 BL3 VSS 2f
CBLB3 BLB3 VSS 2f
CBL4 BL4 VSS 2f
CBLB4 BLB4 VSS 2f
CBL5 BL5 VSS 2f
CBLB5 BLB5 VSS 2f
CBL6 BL6 VSS 2f
CBLB6 BLB6 VSS 2f
CBL7 BL7 VSS 2f
CBLB7 BLB7 VSS 2f
CBL8 BL8 VSS 2f
CBLB8 BLB8 VSS 2f
CBL9 BL9 VSS 2f
CBLB9 BLB9 VSS 2f
CBL10 BL10 VSS 2f
CBLB10 BLB10 VSS 2f
CBL11 BL11 VSS 2f
CBLB11 BLB11 VSS 2f
CBL12 BL12 VSS 2f
CBLB12 BLB12 VSS 2f
CBL13 BL13 VSS 2f
CBLB13 BLB13 VSS 2f
CBL14 BL14 VSS 2f
CBLB14 BLB14 VSS 2f
CBL15 BL15 VSS 2f
CBLB15 BLB15 VSS 2f
.ends sram256
