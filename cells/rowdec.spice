* PREDECODE GATE
.subckt rowdec_predecode A B LINE VDD VSS
XMN1 lineb A n1 VSS sg13_lv_nmos w=0.6u l=0.13u    $ series pair, drives the 2.4 um line driver
XMN2 n1 B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMP1 lineb A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMP2 lineb B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMIN LINE lineb VSS VSS sg13_lv_nmos w=0.8u l=0.13u  $ four NAND3 inputs and the line wire, about 14 fF, within 50 ps at tt
XMIP LINE lineb VDD VDD sg13_lv_pmos w=1.6u l=0.13u
CLINE LINE VSS 8f                                     $ line wire along 16 rows, estimated
.ends rowdec_predecode

* ROW GATE AND GLOBAL WORDLINE DRIVERS
.subckt rowdec_row A B EN GWL GWLB VDD VSS
XMN1 selb EN n1 VSS sg13_lv_nmos w=0.6u l=0.13u   $ enable on top, it arrives last
XMN2 n1 B n2 VSS sg13_lv_nmos w=0.6u l=0.13u      $ three in series at three times the unit
XMN3 n2 A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMP1 selb EN VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMP2 selb B VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMP3 selb A VDD VDD sg13_lv_pmos w=0.4u l=0.13u

XMD1N d1 selb VSS VSS sg13_lv_nmos w=0.4u l=0.13u  $ the next stage and the complement's driver, 4.6 um of gate
XMD1P d1 selb VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMD2N d2 d1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u    $ turns on GWL's 3.2 um pull-up
XMD2P d2 d1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMD3N GWL d2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u    $ kept narrow, so GWL falls only after GWLB is back up
XMD3P GWL d2 VDD VDD sg13_lv_pmos w=3.2u l=0.13u    $ about 50 fF, see below

* GWL carries 37.5 fF of wire, four pull-up junctions and, through the open group's pull-up, that group's
* local wordline. The local wordline follows GWL only once GWL is a threshold above it, so the pull-up is
* wide to give GWL a fast edge.

* COMPLEMENT
* Driven from d1, one stage ahead of GWL, so each local pull-down lets go before GWL rises and is back
* on before GWL falls.
XMBN GWLB d1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u    $ 37.5 fF of wire and four 0.15 um gates, low before GWL is half up
XMBP GWLB d1 VDD VDD sg13_lv_pmos w=1.6u l=0.13u    $ back up before GWL is half down
.ends rowdec_row

.subckt rowdec RAQ0 RAQ1 RAQ2 RAQ3 WLEN GWL0 GWL1 GWL2 GWL3 GWL4 GWL5 GWL6 GWL7 GWL8 GWL9 GWL10 GWL11 GWL12
+ GWL13 GWL14 GWL15 GWLB0 GWLB1 GWLB2 GWLB3 GWLB4 GWLB5 GWLB6 GWLB7 GWLB8 GWLB9 GWLB10 GWLB11 GWLB12
+ GWLB13 GWLB14 GWLB15 VDD VSS

* ADDRESS COMPLEMENTS
XMC0N raqb0 RAQ0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u  $ drives two NAND2 inputs
XMC0P raqb0 RAQ0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMC1N raqb1 RAQ1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMC1P raqb1 RAQ1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMC2N raqb2 RAQ2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMC2P raqb2 RAQ2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMC3N raqb3 RAQ3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMC3P raqb3 RAQ3 VDD VDD sg13_lv_pmos w=0.8u l=0.13u

* PREDECODE
XPA0 raqb1 raqb0 pa0 VDD VSS rowdec_predecode
XPA1 raqb1 RAQ0 pa1 VDD VSS rowdec_predecode
XPA2 RAQ1 raqb0 pa2 VDD VSS rowdec_predecode
XPA3 RAQ1 RAQ0 pa3 VDD VSS rowdec_predecode
XPB0 raqb3 raqb2 pb0 VDD VSS rowdec_predecode
XPB1 raqb3 RAQ2 pb1 VDD VSS rowdec_predecode
XPB2 RAQ3 raqb2 pb2 VDD VSS rowdec_predecode
XPB3 RAQ3 RAQ2 pb3 VDD VSS rowdec_predecode

* ROWS
XROW0 pa0 pb0 WLEN GWL0 GWLB0 VDD VSS rowdec_row
XROW1 pa1 pb0 WLEN GWL1 GWLB1 VDD VSS rowdec_row
XROW2 pa2 pb0 WLEN GWL2 GWLB2 VDD VSS rowdec_row
XROW3 pa3 pb0 WLEN GWL3 GWLB3 VDD VSS rowdec_row
XROW4 pa0 pb1 WLEN GWL4 GWLB4 VDD VSS rowdec_row
XROW5 pa1 pb1 WLEN GWL5 GWLB5 VDD VSS rowdec_row
XROW6 pa2 pb1 WLEN GWL6 GWLB6 VDD VSS rowdec_row
XROW7 pa3 pb1 WLEN GWL7 GWLB7 VDD VSS rowdec_row
XROW8 pa0 pb2 WLEN GWL8 GWLB8 VDD VSS rowdec_row
XROW9 pa1 pb2 WLEN GWL9 GWLB9 VDD VSS rowdec_row
XROW10 pa2 pb2 WLEN GWL10 GWLB10 VDD VSS rowdec_row
XROW11 pa3 pb2 WLEN GWL11 GWLB11 VDD VSS rowdec_row
XROW12 pa0 pb3 WLEN GWL12 GWLB12 VDD VSS rowdec_row
XROW13 pa1 pb3 WLEN GWL13 GWLB13 VDD VSS rowdec_row
XROW14 pa2 pb3 WLEN GWL14 GWLB14 VDD VSS rowdec_row
XROW15 pa3 pb3 WLEN GWL15 GWLB15 VDD VSS rowdec_row

CWLEN WLEN VSS 8f  $ enable wire along 16 rows, estimated

.ends rowdec
