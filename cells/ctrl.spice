* WRITE TIMER STAGE
* Rises one delay cell after IN and falls one gate after EN, so the whole chain clears at once.
.subckt ctrl_write_stage IN EN OUT VDD VSS
XDLY late IN VDD VSS sg13g2_dlygate4sd3_1
XAND OUT late EN VDD VSS sg13g2_and2_1
.ends ctrl_write_stage

.subckt ctrl CLK RA0 RA1 RA2 RA3 CA0 CA1 CA2 CA3 WE DIN SAE SADONE RAQ0 RAQ1 RAQ2 RAQ3 CAQ0 CAQ1 CAQ2 CAQ3 WEQ DINQ PREB WLEN WEN VDD VSS

* CLOCK BUFFER
XCKB clkb CLK VDD VSS sg13g2_buf_2

* INPUT FLOPS
XFRA0 RAQ0 clkb RA0 VDD VDD VSS sg13g2_dfrbpq_1
XFRA1 RAQ1 clkb RA1 VDD VDD VSS sg13g2_dfrbpq_1
XFRA2 RAQ2 clkb RA2 VDD VDD VSS sg13g2_dfrbpq_1
XFRA3 RAQ3 clkb RA3 VDD VDD VSS sg13g2_dfrbpq_1
XFCA0 CAQ0 clkb CA0 VDD VDD VSS sg13g2_dfrbpq_1
XFCA1 CAQ1 clkb CA1 VDD VDD VSS sg13g2_dfrbpq_1
XFCA2 CAQ2 clkb CA2 VDD VDD VSS sg13g2_dfrbpq_1
XFCA3 CAQ3 clkb CA3 VDD VDD VSS sg13g2_dfrbpq_1
XFWE WEQ clkb WE VDD VDD VSS sg13g2_dfrbpq_1
XFDIN DINQ clkb DIN VDD VDD VSS sg13g2_dfrbpq_1

* ACCESS PULSE
* The same flop as the address flops, set by every rising clock edge and cleared through its reset by the
* end condition, whatever the clock level.
XFP pulse clkb VDD reset_b VDD VSS sg13g2_dfrbpq_1

* ADDRESS PATH COPY
* A copy of the decoder's slowest path (complement, NAND2, line driver) with one predecode line's load.
* ready_b falls once any new address has reached the row gates.
XMCIN addr_b pulse VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMCIP addr_b pulse VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMCXN VSS addr_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u   $ the complement's second NAND2 input
XMCXP VDD addr_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMCN1 line_b addr_b cn1 VSS sg13_lv_nmos w=0.6u l=0.13u
XMCN2 cn1 VDD VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMCP1 line_b addr_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMCP2 line_b VDD VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMCDN ready_b line_b VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMCDP ready_b line_b VDD VDD sg13_lv_pmos w=1.6u l=0.13u
XMCLN VSS ready_b VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=4  $ four row-gate inputs
XMCLP VDD ready_b VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=4
CLINE ready_b VSS 8f
XIRD ready ready_b VDD VSS sg13g2_inv_1

* PRECHARGE
XBPR PREB pulse VDD VSS sg13g2_buf_8

* WORDLINE ENABLE
* A read closes on SAE and a write on its own timer. The pulse input closes WLEN at once when the pulse ends,
* before SAE can fall.
XIWQ weq_b WEQ VDD VSS sg13g2_inv_1
XNST stop_b WEQ wdone weq_b SAE VDD VSS sg13g2_a22oi_1
XNWL wlen_b ready stop_b pulse VDD VSS sg13g2_nand3_1
XBWL WLEN wlen_b VDD VSS sg13g2_inv_4

* WRITE TIMER
XAPW wpulse ready WEQ VDD VSS sg13g2_and2_1
XW1 wpulse wpulse wt1 VDD VSS ctrl_write_stage
XW2 wt1 wpulse wt2 VDD VSS ctrl_write_stage
XW3 wt2 wpulse wt3 VDD VSS ctrl_write_stage
XW4 wt3 wpulse wdone VDD VSS ctrl_write_stage
XNWE WEN wdone wpulse VDD VSS sg13g2_nor2b_1

* END OF PULSE
* A read ends on SADONE, a write on its timer, and either only once the wordline is off. The reset lasts until
* ready falls, so it clears by itself.
XMXD done SADONE wdone WEQ VDD VSS sg13g2_mux2_1
XDWL wlen_late WLEN VDD VSS sg13g2_dlygate4sd1_1
XNRS reset_b wlen_late ready done VDD VSS sg13g2_nand3b_1

.ends ctrl
