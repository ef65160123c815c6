.subckt colmux BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2
+ BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 CAQ0 CAQ1 CAQ2 CAQ3 WLEN
+ PREB DL DLB GSB0 GSB1 GSB2 GSB3 LOWB0 LOWB1 LOWB2 LOWB3 VDD VSS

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
* The lower pair is active low for the NOR2 in each column, here and in prech_wd, which shares these
* lines; the upper pair is active high for the group gates.
XMPL0N0 LOWB0 caqb1 pl0 VSS sg13_lv_nmos w=0.8u l=0.13u  $ eight NOR2 inputs and the line wire
XMPL0N1 pl0 caqb0 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMPL0P0 LOWB0 caqb1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMPL0P1 LOWB0 caqb0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMPL1N0 LOWB1 caqb1 pl1 VSS sg13_lv_nmos w=0.8u l=0.13u
XMPL1N1 pl1 CAQ0 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMPL1P0 LOWB1 caqb1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMPL1P1 LOWB1 CAQ0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMPL2N0 LOWB2 CAQ1 pl2 VSS sg13_lv_nmos w=0.8u l=0.13u
XMPL2N1 pl2 caqb0 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMPL2P0 LOWB2 CAQ1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMPL2P1 LOWB2 caqb0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMPL3N0 LOWB3 CAQ1 pl3 VSS sg13_lv_nmos w=0.8u l=0.13u
XMPL3N1 pl3 CAQ0 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMPL3P0 LOWB3 CAQ1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMPL3P1 LOWB3 CAQ0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMPH0N0 pre_high0 CAQ2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ two gate inputs
XMPH0N1 pre_high0 CAQ3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMPH0P0 pre_high0_p CAQ2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ series pair at twice the width
XMPH0P1 pre_high0 CAQ3 pre_high0_p VDD sg13_lv_pmos w=0.6u l=0.13u
XMPH1N0 pre_high1 caqb2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMPH1N1 pre_high1 CAQ3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMPH1P0 pre_high1_p caqb2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMPH1P1 pre_high1 CAQ3 pre_high1_p VDD sg13_lv_pmos w=0.6u l=0.13u
XMPH2N0 pre_high2 CAQ2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMPH2N1 pre_high2 caqb3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMPH2P0 pre_high2_p CAQ2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMPH2P1 pre_high2 caqb3 pre_high2_p VDD sg13_lv_pmos w=0.6u l=0.13u
XMPH3N0 pre_high3 caqb2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMPH3N1 pre_high3 caqb3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMPH3P0 pre_high3_p caqb2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMPH3P1 pre_high3 caqb3 pre_high3_p VDD sg13_lv_pmos w=0.6u l=0.13u
CLOW0 LOWB0 VSS 21f  $ columns i, i+4, i+8 and i+12: 13 pitches of 8.01 um at 0.2 fF/um, estimated
CLOW1 LOWB1 VSS 21f
CLOW2 LOWB2 VSS 21f
CLOW3 LOWB3 VSS 21f

* ACCESS LATCH
* open rises with WLEN and falls only when PREB falls, after every local wordline is off. PREB low
* holds it low whatever its state, so the mux powers up closed.
XMLN1 open_b PREB ln VSS sg13_lv_nmos w=0.3u l=0.13u  $ OAI21
XMLN2 ln WLEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMLN3 ln open VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMLP1 open_b PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMLP2 open_b WLEN lp VDD sg13_lv_pmos w=0.3u l=0.13u
XMLP3 lp open VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMOIN open open_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ five gate inputs
XMOIP open open_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* GROUP SELECTS
* GSBg falls while WLEN is high and group g is addressed, and idles at VDD.
XMG0N0 gsn0 WLEN gn0 VSS sg13_lv_nmos w=0.4u l=0.13u  $ light on WLEN
XMG0N1 gn0 pre_high0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMG0P0 gsn0 WLEN VDD VDD sg13_lv_pmos w=0.8u l=0.13u  $ twice its pair: the close after a read's SAE
XMG0P1 gsn0 pre_high0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMG0AN gs0 gsn0 VSS VSS sg13_lv_nmos w=1.0u l=0.13u  $ the close, into 4.2 um of driver gates
XMG0AP gs0 gsn0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMG0BN GSB0 gs0 VSS VSS sg13_lv_nmos w=1.2u l=0.13u  $ 16 local gates (0.6 and 0.15 um) and 30 um of strip wire, about 30 fF
XMG0BP GSB0 gs0 VDD VDD sg13_lv_pmos w=3.0u l=0.13u
XMG1N0 gsn1 WLEN gn1 VSS sg13_lv_nmos w=0.4u l=0.13u
XMG1N1 gn1 pre_high1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMG1P0 gsn1 WLEN VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMG1P1 gsn1 pre_high1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMG1AN gs1 gsn1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XMG1AP gs1 gsn1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMG1BN GSB1 gs1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XMG1BP GSB1 gs1 VDD VDD sg13_lv_pmos w=3.0u l=0.13u
XMG2N0 gsn2 WLEN gn2 VSS sg13_lv_nmos w=0.4u l=0.13u
XMG2N1 gn2 pre_high2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMG2P0 gsn2 WLEN VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMG2P1 gsn2 pre_high2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMG2AN gs2 gsn2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XMG2AP gs2 gsn2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMG2BN GSB2 gs2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XMG2BP GSB2 gs2 VDD VDD sg13_lv_pmos w=3.0u l=0.13u
XMG3N0 gsn3 WLEN gn3 VSS sg13_lv_nmos w=0.4u l=0.13u
XMG3N1 gn3 pre_high3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMG3P0 gsn3 WLEN VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMG3P1 gsn3 pre_high3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMG3AN gs3 gsn3 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XMG3AP gs3 gsn3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMG3BN GSB3 gs3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XMG3BP GSB3 gs3 VDD VDD sg13_lv_pmos w=3.0u l=0.13u

* GROUP ENABLES
* Low from WLEN's rise to the end of the access pulse while the group is addressed.
XMEN0NA group_b0 WLEN en0 VSS sg13_lv_nmos w=0.9u l=0.13u  $ OAI21 on four NOR2 inputs and their wire
XMEN0NO group_b0 open en0 VSS sg13_lv_nmos w=0.9u l=0.13u
XMEN0NH en0 pre_high0 VSS VSS sg13_lv_nmos w=0.9u l=0.13u
XMEN0PA group_b0 WLEN ep0 VDD sg13_lv_pmos w=0.4u l=0.13u
XMEN0PO ep0 open VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMEN0PH group_b0 pre_high0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
CGROUP0 group_b0 VSS 5f  $ four adjacent columns at 0.2 fF/um, estimated
XMEN1NA group_b1 WLEN en1 VSS sg13_lv_nmos w=0.9u l=0.13u
XMEN1NO group_b1 open en1 VSS sg13_lv_nmos w=0.9u l=0.13u
XMEN1NH en1 pre_high1 VSS VSS sg13_lv_nmos w=0.9u l=0.13u
XMEN1PA group_b1 WLEN ep1 VDD sg13_lv_pmos w=0.4u l=0.13u
XMEN1PO ep1 open VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMEN1PH group_b1 pre_high1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
CGROUP1 group_b1 VSS 5f
XMEN2NA group_b2 WLEN en2 VSS sg13_lv_nmos w=0.9u l=0.13u
XMEN2NO group_b2 open en2 VSS sg13_lv_nmos w=0.9u l=0.13u
XMEN2NH en2 pre_high2 VSS VSS sg13_lv_nmos w=0.9u l=0.13u
XMEN2PA group_b2 WLEN ep2 VDD sg13_lv_pmos w=0.4u l=0.13u
XMEN2PO ep2 open VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMEN2PH group_b2 pre_high2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
CGROUP2 group_b2 VSS 5f
XMEN3NA group_b3 WLEN en3 VSS sg13_lv_nmos w=0.9u l=0.13u
XMEN3NO group_b3 open en3 VSS sg13_lv_nmos w=0.9u l=0.13u
XMEN3NH en3 pre_high3 VSS VSS sg13_lv_nmos w=0.9u l=0.13u
XMEN3PA group_b3 WLEN ep3 VDD sg13_lv_pmos w=0.4u l=0.13u
XMEN3PO ep3 open VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMEN3PH group_b3 pre_high3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
CGROUP3 group_b3 VSS 5f

* COLUMN SELECT
XMS0N0 sel0 group_b0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u  $ NOR2 on two 0.8 um mux gates and an inverter
XMS0N1 sel0 LOWB0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMS0P0 s0 LOWB0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u  $ series pair, its rise opens the column
XMS0P1 sel0 group_b0 s0 VDD sg13_lv_pmos w=1.2u l=0.13u
XMI0N selb0 sel0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u  $ two 0.8 um mux gates
XMI0P selb0 sel0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS1N0 sel1 group_b0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMS1N1 sel1 LOWB1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMS1P0 s1 LOWB1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMS1P1 sel1 group_b0 s1 VDD sg13_lv_pmos w=1.2u l=0.13u
XMI1N selb1 sel1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMI1P selb1 sel1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS2N0 sel2 group_b0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMS2N1 sel2 LOWB2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMS2P0 s2 LOWB2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMS2P1 sel2 group_b0 s2 VDD sg13_lv_pmos w=1.2u l=0.13u
XMI2N selb2 sel2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMI2P selb2 sel2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS3N0 sel3 group_b0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMS3N1 sel3 LOWB3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMS3P0 s3 LOWB3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMS3P1 sel3 group_b0 s3 VDD sg13_lv_pmos w=1.2u l=0.13u
XMI3N selb3 sel3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMI3P selb3 sel3 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS4N0 sel4 group_b1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMS4N1 sel4 LOWB0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMS4P0 s4 LOWB0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMS4P1 sel4 group_b1 s4 VDD sg13_lv_pmos w=1.2u l=0.13u
XMI4N selb4 sel4 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMI4P selb4 sel4 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS5N0 sel5 group_b1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMS5N1 sel5 LOWB1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMS5P0 s5 LOWB1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMS5P1 sel5 group_b1 s5 VDD sg13_lv_pmos w=1.2u l=0.13u
XMI5N selb5 sel5 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMI5P selb5 sel5 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS6N0 sel6 group_b1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMS6N1 sel6 LOWB2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMS6P0 s6 LOWB2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMS6P1 sel6 group_b1 s6 VDD sg13_lv_pmos w=1.2u l=0.13u
XMI6N selb6 sel6 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMI6P selb6 sel6 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS7N0 sel7 group_b1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMS7N1 sel7 LOWB3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMS7P0 s7 LOWB3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMS7P1 sel7 group_b1 s7 VDD sg13_lv_pmos w=1.2u l=0.13u
XMI7N selb7 sel7 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMI7P selb7 sel7 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS8N0 sel8 group_b2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMS8N1 sel8 LOWB0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMS8P0 s8 LOWB0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMS8P1 sel8 group_b2 s8 VDD sg13_lv_pmos w=1.2u l=0.13u
XMI8N selb8 sel8 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMI8P selb8 sel8 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS9N0 sel9 group_b2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMS9N1 sel9 LOWB1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMS9P0 s9 LOWB1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMS9P1 sel9 group_b2 s9 VDD sg13_lv_pmos w=1.2u l=0.13u
XMI9N selb9 sel9 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMI9P selb9 sel9 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS10N0 sel10 group_b2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMS10N1 sel10 LOWB2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMS10P0 s10 LOWB2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMS10P1 sel10 group_b2 s10 VDD sg13_lv_pmos w=1.2u l=0.13u
XMI10N selb10 sel10 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMI10P selb10 sel10 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS11N0 sel11 group_b2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMS11N1 sel11 LOWB3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMS11P0 s11 LOWB3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMS11P1 sel11 group_b2 s11 VDD sg13_lv_pmos w=1.2u l=0.13u
XMI11N selb11 sel11 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMI11P selb11 sel11 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS12N0 sel12 group_b3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMS12N1 sel12 LOWB0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMS12P0 s12 LOWB0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMS12P1 sel12 group_b3 s12 VDD sg13_lv_pmos w=1.2u l=0.13u
XMI12N selb12 sel12 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMI12P selb12 sel12 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS13N0 sel13 group_b3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMS13N1 sel13 LOWB1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMS13P0 s13 LOWB1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMS13P1 sel13 group_b3 s13 VDD sg13_lv_pmos w=1.2u l=0.13u
XMI13N selb13 sel13 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMI13P selb13 sel13 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS14N0 sel14 group_b3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMS14N1 sel14 LOWB2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMS14P0 s14 LOWB2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMS14P1 sel14 group_b3 s14 VDD sg13_lv_pmos w=1.2u l=0.13u
XMI14N selb14 sel14 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMI14P selb14 sel14 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMS15N0 sel15 group_b3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMS15N1 sel15 LOWB3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMS15P0 s15 LOWB3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMS15P1 sel15 group_b3 s15 VDD sg13_lv_pmos w=1.2u l=0.13u
XMI15N selb15 sel15 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMI15P selb15 sel15 VDD VDD sg13_lv_pmos w=0.8u l=0.13u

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
