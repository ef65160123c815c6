.subckt colmux BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2
+ BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 CAQ0 CAQ1 CAQ2 CAQ3 WLEN DL
+ DLB VDD VSS

* ADDRESS COMPLEMENTS
XMAN0 caqb0 CAQ0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ drives two NOR inputs
XMAP0 caqb0 CAQ0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMAN1 caqb1 CAQ1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMAP1 caqb1 CAQ1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMAN2 caqb2 CAQ2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMAP2 caqb2 CAQ2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMAN3 caqb3 CAQ3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMAP3 caqb3 CAQ3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* PREDECODE
XMPL0N0 pre_low0 CAQ0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u  $ drives four NAND3 inputs
XMPL0N1 pre_low0 CAQ1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMPL0P0 pre_low0_p CAQ0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u  $ series pair at twice the width
XMPL0P1 pre_low0 CAQ1 pre_low0_p VDD sg13_lv_pmos w=1.2u l=0.13u
XMPL1N0 pre_low1 caqb0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMPL1N1 pre_low1 CAQ1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMPL1P0 pre_low1_p caqb0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMPL1P1 pre_low1 CAQ1 pre_low1_p VDD sg13_lv_pmos w=1.2u l=0.13u
XMPL2N0 pre_low2 CAQ0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMPL2N1 pre_low2 caqb1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMPL2P0 pre_low2_p CAQ0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMPL2P1 pre_low2 caqb1 pre_low2_p VDD sg13_lv_pmos w=1.2u l=0.13u
XMPL3N0 pre_low3 caqb0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMPL3N1 pre_low3 caqb1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMPL3P0 pre_low3_p caqb0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMPL3P1 pre_low3 caqb1 pre_low3_p VDD sg13_lv_pmos w=1.2u l=0.13u
XMPH0N0 pre_high0 CAQ2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMPH0N1 pre_high0 CAQ3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMPH0P0 pre_high0_p CAQ2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMPH0P1 pre_high0 CAQ3 pre_high0_p VDD sg13_lv_pmos w=1.2u l=0.13u
XMPH1N0 pre_high1 caqb2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMPH1N1 pre_high1 CAQ3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMPH1P0 pre_high1_p caqb2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMPH1P1 pre_high1 CAQ3 pre_high1_p VDD sg13_lv_pmos w=1.2u l=0.13u
XMPH2N0 pre_high2 CAQ2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMPH2N1 pre_high2 caqb3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMPH2P0 pre_high2_p CAQ2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMPH2P1 pre_high2 caqb3 pre_high2_p VDD sg13_lv_pmos w=1.2u l=0.13u
XMPH3N0 pre_high3 caqb2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMPH3N1 pre_high3 caqb3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMPH3P0 pre_high3_p caqb2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMPH3P1 pre_high3 caqb3 pre_high3_p VDD sg13_lv_pmos w=1.2u l=0.13u

* COLUMN SELECT, OPEN ONLY WHILE WLEN IS HIGH
XMS0N0 selb0 WLEN s0a VSS sg13_lv_nmos w=0.6u l=0.13u  $ three in series, 1.5 times the inverter's width
XMS0N1 s0a pre_high0 s0b VSS sg13_lv_nmos w=0.6u l=0.13u
XMS0N2 s0b pre_low0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMS0P0 selb0 WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS0P1 selb0 pre_high0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS0P2 selb0 pre_low0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMI0N sel0 selb0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u  $ drives two 0.8 um mux gates
XMI0P sel0 selb0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS1N0 selb1 WLEN s1a VSS sg13_lv_nmos w=0.6u l=0.13u
XMS1N1 s1a pre_high0 s1b VSS sg13_lv_nmos w=0.6u l=0.13u
XMS1N2 s1b pre_low1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMS1P0 selb1 WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS1P1 selb1 pre_high0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS1P2 selb1 pre_low1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMI1N sel1 selb1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMI1P sel1 selb1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS2N0 selb2 WLEN s2a VSS sg13_lv_nmos w=0.6u l=0.13u
XMS2N1 s2a pre_high0 s2b VSS sg13_lv_nmos w=0.6u l=0.13u
XMS2N2 s2b pre_low2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMS2P0 selb2 WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS2P1 selb2 pre_high0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS2P2 selb2 pre_low2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMI2N sel2 selb2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMI2P sel2 selb2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS3N0 selb3 WLEN s3a VSS sg13_lv_nmos w=0.6u l=0.13u
XMS3N1 s3a pre_high0 s3b VSS sg13_lv_nmos w=0.6u l=0.13u
XMS3N2 s3b pre_low3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMS3P0 selb3 WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS3P1 selb3 pre_high0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS3P2 selb3 pre_low3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMI3N sel3 selb3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMI3P sel3 selb3 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS4N0 selb4 WLEN s4a VSS sg13_lv_nmos w=0.6u l=0.13u
XMS4N1 s4a pre_high1 s4b VSS sg13_lv_nmos w=0.6u l=0.13u
XMS4N2 s4b pre_low0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMS4P0 selb4 WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS4P1 selb4 pre_high1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS4P2 selb4 pre_low0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMI4N sel4 selb4 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMI4P sel4 selb4 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS5N0 selb5 WLEN s5a VSS sg13_lv_nmos w=0.6u l=0.13u
XMS5N1 s5a pre_high1 s5b VSS sg13_lv_nmos w=0.6u l=0.13u
XMS5N2 s5b pre_low1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMS5P0 selb5 WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS5P1 selb5 pre_high1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS5P2 selb5 pre_low1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMI5N sel5 selb5 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMI5P sel5 selb5 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS6N0 selb6 WLEN s6a VSS sg13_lv_nmos w=0.6u l=0.13u
XMS6N1 s6a pre_high1 s6b VSS sg13_lv_nmos w=0.6u l=0.13u
XMS6N2 s6b pre_low2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMS6P0 selb6 WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS6P1 selb6 pre_high1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS6P2 selb6 pre_low2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMI6N sel6 selb6 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMI6P sel6 selb6 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS7N0 selb7 WLEN s7a VSS sg13_lv_nmos w=0.6u l=0.13u
XMS7N1 s7a pre_high1 s7b VSS sg13_lv_nmos w=0.6u l=0.13u
XMS7N2 s7b pre_low3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMS7P0 selb7 WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS7P1 selb7 pre_high1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS7P2 selb7 pre_low3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMI7N sel7 selb7 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMI7P sel7 selb7 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS8N0 selb8 WLEN s8a VSS sg13_lv_nmos w=0.6u l=0.13u
XMS8N1 s8a pre_high2 s8b VSS sg13_lv_nmos w=0.6u l=0.13u
XMS8N2 s8b pre_low0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMS8P0 selb8 WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS8P1 selb8 pre_high2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS8P2 selb8 pre_low0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMI8N sel8 selb8 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMI8P sel8 selb8 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS9N0 selb9 WLEN s9a VSS sg13_lv_nmos w=0.6u l=0.13u
XMS9N1 s9a pre_high2 s9b VSS sg13_lv_nmos w=0.6u l=0.13u
XMS9N2 s9b pre_low1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMS9P0 selb9 WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS9P1 selb9 pre_high2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS9P2 selb9 pre_low1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMI9N sel9 selb9 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMI9P sel9 selb9 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS10N0 selb10 WLEN s10a VSS sg13_lv_nmos w=0.6u l=0.13u
XMS10N1 s10a pre_high2 s10b VSS sg13_lv_nmos w=0.6u l=0.13u
XMS10N2 s10b pre_low2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMS10P0 selb10 WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS10P1 selb10 pre_high2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS10P2 selb10 pre_low2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMI10N sel10 selb10 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMI10P sel10 selb10 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS11N0 selb11 WLEN s11a VSS sg13_lv_nmos w=0.6u l=0.13u
XMS11N1 s11a pre_high2 s11b VSS sg13_lv_nmos w=0.6u l=0.13u
XMS11N2 s11b pre_low3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMS11P0 selb11 WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS11P1 selb11 pre_high2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS11P2 selb11 pre_low3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMI11N sel11 selb11 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMI11P sel11 selb11 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS12N0 selb12 WLEN s12a VSS sg13_lv_nmos w=0.6u l=0.13u
XMS12N1 s12a pre_high3 s12b VSS sg13_lv_nmos w=0.6u l=0.13u
XMS12N2 s12b pre_low0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMS12P0 selb12 WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS12P1 selb12 pre_high3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS12P2 selb12 pre_low0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMI12N sel12 selb12 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMI12P sel12 selb12 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS13N0 selb13 WLEN s13a VSS sg13_lv_nmos w=0.6u l=0.13u
XMS13N1 s13a pre_high3 s13b VSS sg13_lv_nmos w=0.6u l=0.13u
XMS13N2 s13b pre_low1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMS13P0 selb13 WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS13P1 selb13 pre_high3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS13P2 selb13 pre_low1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMI13N sel13 selb13 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMI13P sel13 selb13 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS14N0 selb14 WLEN s14a VSS sg13_lv_nmos w=0.6u l=0.13u
XMS14N1 s14a pre_high3 s14b VSS sg13_lv_nmos w=0.6u l=0.13u
XMS14N2 s14b pre_low2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMS14P0 selb14 WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS14P1 selb14 pre_high3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS14P2 selb14 pre_low2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMI14N sel14 selb14 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMI14P sel14 selb14 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS15N0 selb15 WLEN s15a VSS sg13_lv_nmos w=0.6u l=0.13u
XMS15N1 s15a pre_high3 s15b VSS sg13_lv_nmos w=0.6u l=0.13u
XMS15N2 s15b pre_low3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMS15P0 selb15 WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS15P1 selb15 pre_high3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMS15P2 selb15 pre_low3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMI15N sel15 selb15 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMI15P sel15 selb15 VDD VDD sg13_lv_pmos w=0.8u l=0.13u

* TRANSMISSION GATES
XMTN0 BL0 sel0 DL VSS sg13_lv_nmos w=0.8u l=0.13u  $ write path pulls the bitline to ground
XMTP0 BL0 selb0 DL VDD sg13_lv_pmos w=0.8u l=0.13u  $ read path passes levels near vdd
XMTNB0 BLB0 sel0 DLB VSS sg13_lv_nmos w=0.8u l=0.13u
XMTPB0 BLB0 selb0 DLB VDD sg13_lv_pmos w=0.8u l=0.13u
XMTN1 BL1 sel1 DL VSS sg13_lv_nmos w=0.8u l=0.13u
XMTP1 BL1 selb1 DL VDD sg13_lv_pmos w=0.8u l=0.13u
XMTNB1 BLB1 sel1 DLB VSS sg13_lv_nmos w=0.8u l=0.13u
XMTPB1 BLB1 selb1 DLB VDD sg13_lv_pmos w=0.8u l=0.13u
XMTN2 BL2 sel2 DL VSS sg13_lv_nmos w=0.8u l=0.13u
XMTP2 BL2 selb2 DL VDD sg13_lv_pmos w=0.8u l=0.13u
XMTNB2 BLB2 sel2 DLB VSS sg13_lv_nmos w=0.8u l=0.13u
XMTPB2 BLB2 selb2 DLB VDD sg13_lv_pmos w=0.8u l=0.13u
XMTN3 BL3 sel3 DL VSS sg13_lv_nmos w=0.8u l=0.13u
XMTP3 BL3 selb3 DL VDD sg13_lv_pmos w=0.8u l=0.13u
XMTNB3 BLB3 sel3 DLB VSS sg13_lv_nmos w=0.8u l=0.13u
XMTPB3 BLB3 selb3 DLB VDD sg13_lv_pmos w=0.8u l=0.13u
XMTN4 BL4 sel4 DL VSS sg13_lv_nmos w=0.8u l=0.13u
XMTP4 BL4 selb4 DL VDD sg13_lv_pmos w=0.8u l=0.13u
XMTNB4 BLB4 sel4 DLB VSS sg13_lv_nmos w=0.8u l=0.13u
XMTPB4 BLB4 selb4 DLB VDD sg13_lv_pmos w=0.8u l=0.13u
XMTN5 BL5 sel5 DL VSS sg13_lv_nmos w=0.8u l=0.13u
XMTP5 BL5 selb5 DL VDD sg13_lv_pmos w=0.8u l=0.13u
XMTNB5 BLB5 sel5 DLB VSS sg13_lv_nmos w=0.8u l=0.13u
XMTPB5 BLB5 selb5 DLB VDD sg13_lv_pmos w=0.8u l=0.13u
XMTN6 BL6 sel6 DL VSS sg13_lv_nmos w=0.8u l=0.13u
XMTP6 BL6 selb6 DL VDD sg13_lv_pmos w=0.8u l=0.13u
XMTNB6 BLB6 sel6 DLB VSS sg13_lv_nmos w=0.8u l=0.13u
XMTPB6 BLB6 selb6 DLB VDD sg13_lv_pmos w=0.8u l=0.13u
XMTN7 BL7 sel7 DL VSS sg13_lv_nmos w=0.8u l=0.13u
XMTP7 BL7 selb7 DL VDD sg13_lv_pmos w=0.8u l=0.13u
XMTNB7 BLB7 sel7 DLB VSS sg13_lv_nmos w=0.8u l=0.13u
XMTPB7 BLB7 selb7 DLB VDD sg13_lv_pmos w=0.8u l=0.13u
XMTN8 BL8 sel8 DL VSS sg13_lv_nmos w=0.8u l=0.13u
XMTP8 BL8 selb8 DL VDD sg13_lv_pmos w=0.8u l=0.13u
XMTNB8 BLB8 sel8 DLB VSS sg13_lv_nmos w=0.8u l=0.13u
XMTPB8 BLB8 selb8 DLB VDD sg13_lv_pmos w=0.8u l=0.13u
XMTN9 BL9 sel9 DL VSS sg13_lv_nmos w=0.8u l=0.13u
XMTP9 BL9 selb9 DL VDD sg13_lv_pmos w=0.8u l=0.13u
XMTNB9 BLB9 sel9 DLB VSS sg13_lv_nmos w=0.8u l=0.13u
XMTPB9 BLB9 selb9 DLB VDD sg13_lv_pmos w=0.8u l=0.13u
XMTN10 BL10 sel10 DL VSS sg13_lv_nmos w=0.8u l=0.13u
XMTP10 BL10 selb10 DL VDD sg13_lv_pmos w=0.8u l=0.13u
XMTNB10 BLB10 sel10 DLB VSS sg13_lv_nmos w=0.8u l=0.13u
XMTPB10 BLB10 selb10 DLB VDD sg13_lv_pmos w=0.8u l=0.13u
XMTN11 BL11 sel11 DL VSS sg13_lv_nmos w=0.8u l=0.13u
XMTP11 BL11 selb11 DL VDD sg13_lv_pmos w=0.8u l=0.13u
XMTNB11 BLB11 sel11 DLB VSS sg13_lv_nmos w=0.8u l=0.13u
XMTPB11 BLB11 selb11 DLB VDD sg13_lv_pmos w=0.8u l=0.13u
XMTN12 BL12 sel12 DL VSS sg13_lv_nmos w=0.8u l=0.13u
XMTP12 BL12 selb12 DL VDD sg13_lv_pmos w=0.8u l=0.13u
XMTNB12 BLB12 sel12 DLB VSS sg13_lv_nmos w=0.8u l=0.13u
XMTPB12 BLB12 selb12 DLB VDD sg13_lv_pmos w=0.8u l=0.13u
XMTN13 BL13 sel13 DL VSS sg13_lv_nmos w=0.8u l=0.13u
XMTP13 BL13 selb13 DL VDD sg13_lv_pmos w=0.8u l=0.13u
XMTNB13 BLB13 sel13 DLB VSS sg13_lv_nmos w=0.8u l=0.13u
XMTPB13 BLB13 selb13 DLB VDD sg13_lv_pmos w=0.8u l=0.13u
XMTN14 BL14 sel14 DL VSS sg13_lv_nmos w=0.8u l=0.13u
XMTP14 BL14 selb14 DL VDD sg13_lv_pmos w=0.8u l=0.13u
XMTNB14 BLB14 sel14 DLB VSS sg13_lv_nmos w=0.8u l=0.13u
XMTPB14 BLB14 selb14 DLB VDD sg13_lv_pmos w=0.8u l=0.13u
XMTN15 BL15 sel15 DL VSS sg13_lv_nmos w=0.8u l=0.13u
XMTP15 BL15 selb15 DL VDD sg13_lv_pmos w=0.8u l=0.13u
XMTNB15 BLB15 sel15 DLB VSS sg13_lv_nmos w=0.8u l=0.13u
XMTPB15 BLB15 selb15 DLB VDD sg13_lv_pmos w=0.8u l=0.13u

.ends
