* INPUT LATCH
* Open while the clock is low and no access pulse is open, so it closes at the rising edge and holds
* until the access has ended, whatever the clock does.
.subckt ctrl_latch D OPEN OPENB Q VDD VSS
XMIN db D VSS VSS sg13_lv_nmos w=0.3u l=0.13u      $ input buffer, keeps the pin off the storage node
XMIP db D VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XMTN db OPEN s VSS sg13_lv_nmos w=0.15u l=0.13u    $ pass gate at minimum width, settles within a quarter period at ss
XMTP db OPENB s VDD sg13_lv_pmos w=0.15u l=0.13u
XMFN f s VSS VSS sg13_lv_nmos w=0.15u l=0.13u      $ keeper loop at minimum width
XMFP f s VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMKN1 s OPENB kn VSS sg13_lv_nmos w=0.15u l=0.13u
XMKN2 kn f VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMKP1 s OPEN kp VDD sg13_lv_pmos w=0.15u l=0.13u
XMKP2 kp f VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMON Q s VSS VSS sg13_lv_nmos w=0.4u l=0.13u       $ a decoder's address inputs, up to about 8 fF
XMOP Q s VDD VDD sg13_lv_pmos w=0.8u l=0.13u
.ends ctrl_latch

.subckt ctrl CLK RA0 RA1 RA2 RA3 CA0 CA1 CA2 CA3 WE DIN SAE SADONE RAQ0 RAQ1 RAQ2 RAQ3 CAQ0 CAQ1 CAQ2 CAQ3 WEQ DINQ PREB WLEN WEN VDD VSS

* CLOCK BUFFER
XCKB clkb CLK VDD VSS sg13g2_buf_1  $ one flop and one gate input

* INPUT LATCHES
* Latches with a shared open signal replace eleven flops, which each clocked two internal
* inverters every cycle. The inputs are settled before the edge, so the address copy below is
* only margin for an input that arrives late.
XMON1 open clkb VSS VSS sg13_lv_nmos w=0.15u l=0.13u   $ NOR2 driving ten pass gates and keepers, about 5 fF
XMON2 open pulse VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMOP1 op1 clkb VDD VDD sg13_lv_pmos w=0.4u l=0.13u    $ series pair, slow rise is harmless (it opens at idle)
XMOP2 open pulse op1 VDD sg13_lv_pmos w=0.4u l=0.13u
XMOBN open_b open VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ the same load on the other phase
XMOBP open_b open VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XLRA0 RA0 open open_b RAQ0 VDD VSS ctrl_latch
XLRA1 RA1 open open_b RAQ1 VDD VSS ctrl_latch
XLRA2 RA2 open open_b RAQ2 VDD VSS ctrl_latch
XLRA3 RA3 open open_b RAQ3 VDD VSS ctrl_latch
XLCA0 CA0 open open_b CAQ0 VDD VSS ctrl_latch
XLCA1 CA1 open open_b CAQ1 VDD VSS ctrl_latch
XLCA2 CA2 open open_b CAQ2 VDD VSS ctrl_latch
XLCA3 CA3 open open_b CAQ3 VDD VSS ctrl_latch
XLWE WE open open_b WEQ VDD VSS ctrl_latch
XLDIN DIN open open_b DINQ VDD VSS ctrl_latch

* ACCESS PULSE
* Set by every rising clock edge and cleared through its reset by the end condition, whatever the
* clock level.
XFP pulse clkb VDD reset_b VDD VSS sg13g2_dfrbpq_1  $ the macro's start state names its nodes

* ADDRESS PATH COPY
* The decoder's slowest path (complement, NAND2, line driver) at half its widths, with half a predecode
* line's load (two row-gate inputs and half the wire), so it keeps the delay at half the charge.
* ready_b falls once any new address has reached the row gates.
XMCIN addr_b pulse VSS VSS sg13_lv_nmos w=0.2u l=0.13u   $ half of the decoder's complement
XMCIP addr_b pulse VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMCXN VSS addr_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u     $ the complement's second NAND2 input, halved
XMCXP VDD addr_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMCN1 line_b addr_b cn1 VSS sg13_lv_nmos w=0.3u l=0.13u  $ half of the predecode NAND2
XMCN2 cn1 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMCP1 line_b addr_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMCP2 line_b VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMCDN ready_b line_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ half of the line driver
XMCDP ready_b line_b VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMCLN VSS ready_b VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2  $ two row-gate inputs
XMCLP VDD ready_b VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=2
CLINE ready_b VSS 4f                                        $ half the line wire
XIRD ready ready_b VDD VSS sg13g2_inv_1                     $ four gate inputs

* PRECHARGE
XBPR PREB pulse VDD VSS sg13g2_buf_2  $ about 35 fF of precharge gates, with half a nanosecond to spare before the wordline

* WORDLINE ENABLE
* A read closes on SAE and a write on its own timer. The pulse input closes WLEN at once when the pulse ends,
* before SAE can fall. In a read the three held cells of the open group draw their read current until the
* local wordline closes, so WLEN falls through twice an inv_2's NMOS; the write timer's length keeps the
* write's pulse.
XIWQ weq_b WEQ VDD VSS sg13g2_inv_1                 $ four gate inputs
XNST stop_b WEQ wdone weq_b SAE VDD VSS sg13g2_a22oi_1
XNWL wlen_b ready stop_b pulse VDD VSS sg13g2_nand3_1
XMWLP WLEN wlen_b VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2  $ an inv_2's PMOS, about 90 fF of row and column gates and wire
XMWLN WLEN wlen_b VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=2  $ twice an inv_2's NMOS, for the close

* WRITE DRIVER ENABLE
* WEN spans the whole of WLEN in a write, so the data line is held low for as long as the wordline is open.
XNWE WEN wlen_b weq_b VDD VSS sg13g2_nor2_1         $ two 1 um driver gates

* WRITE TIMER
* Each stage is reset while wpulse is low and moves once in a write, with no device fighting it, so the
* timer draws no through-current. Stage ta is limited by a long NMOS and stage tb by a long PMOS, and
* their lengths set the wordline pulse: 1.39 times the shortest pulse that writes at sf, the corner where
* that ratio is least, against the design's target of 2 (signoff/pending).
XMWAN1 wpulse_n ready wa1 VSS sg13_lv_nmos w=0.3u l=0.13u  $ AND of ready and WEQ, minimum load
XMWAN2 wa1 WEQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMWAP1 wpulse_n ready VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMWAP2 wpulse_n WEQ VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMWIN wpulse wpulse_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ drives about 12 fF, most of it the long gate
XMWIP wpulse wpulse_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMTI wpulse_b wpulse VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ one reset gate
XMTIP wpulse_b wpulse VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMTAP ta wpulse VDD VDD sg13_lv_pmos w=0.3u l=0.13u        $ resets ta within the pulse's fall
XMTAN ta wpulse VSS VSS sg13_lv_nmos w=0.15u l=8u          $ the NMOS half of the delay
XMTBP tb ta VDD VDD sg13_lv_pmos w=0.15u l=0.5u            $ the PMOS half of the delay
XMTBN tb wpulse_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u      $ resets tb
XMTCP tc wpulse VDD VDD sg13_lv_pmos w=0.3u l=0.13u        $ resets tc
XMTCN tc tb VSS VSS sg13_lv_nmos w=0.3u l=0.13u            $ sharpens the slow rise of tb
XMTDN wdone tc VSS VSS sg13_lv_nmos w=0.3u l=0.13u         $ three gate inputs
XMTDP wdone tc VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* READ TIMER
* SADONE needs precharged data lines, so a pulse flop that powers up open in a read would never end: precharge
* stays off, SAE stays high and the sense amplifier has nothing to decide. The timer ends a read on SAE alone,
* seen as stop_b low. Like the write timer it is reset while stop_b is high, so in a normal read, where SAE
* falls before the timer runs out, it never moves. The two long devices set SAE to rdone at 1.9 ns at ss,
* 1.5 at sf and 2.2 at fs, at least twice SAE to SADONE with a 5 mV split (0.80, 0.56, 0.48 ns), so every
* read that can be decided still ends on SADONE.
XMRIN rpulse stop_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u   $ minimum load on stop_b
XMRIP rpulse stop_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMRAP ra rpulse VDD VDD sg13_lv_pmos w=0.3u l=0.13u       $ resets ra
XMRAN ra rpulse VSS VSS sg13_lv_nmos w=0.15u l=5.5u        $ the NMOS half of the delay
XMRBP rb ra VDD VDD sg13_lv_pmos w=0.15u l=1u            $ the PMOS half of the delay
XMRBN rb stop_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u       $ resets rb
XMRCP rc rpulse VDD VDD sg13_lv_pmos w=0.3u l=0.13u       $ resets rc
XMRCN rc rb VSS VSS sg13_lv_nmos w=0.3u l=0.13u           $ sharpens the slow rise of rb
XMRDN rdone rc VSS VSS sg13_lv_nmos w=0.15u l=0.13u       $ two gate inputs
XMRDP rdone rc VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* END OF PULSE
* A read ends on SADONE or on the read timer, a write on its timer, and either only once the wordline is off.
* The reset lasts until ready falls, so it clears by itself.
XMDN1 done_b WEQ dn1 VSS sg13_lv_nmos w=0.3u l=0.13u  $ AOI selecting wdone in writes, SADONE or rdone in reads
XMDN2 dn1 wdone VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMDN3 done_b weq_b dn2 VSS sg13_lv_nmos w=0.3u l=0.13u
XMDN4 dn2 SADONE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMDN5 dn2 rdone VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMDP1 dp1 WEQ VDD VDD sg13_lv_pmos w=0.6u l=0.13u     $ two in series at twice the NMOS width
XMDP2 dp1 wdone VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMDP3 done_b weq_b dp1 VDD sg13_lv_pmos w=0.6u l=0.13u
XMDP4 dp2 SADONE dp1 VDD sg13_lv_pmos w=0.6u l=0.13u  $ three in series, done falls only after SAE
XMDP5 done_b rdone dp2 VDD sg13_lv_pmos w=0.6u l=0.13u
XMDIN done done_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ one gate input
XMDIP done done_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XDWL wlen_late WLEN VDD VSS sg13g2_dlygate4sd1_1      $ outlasts the decoder's four stages to the wordline
XMOFN wlen_off wlen_late VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ one gate input
XMOFP wlen_off wlen_late VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMRN1 reset_b wlen_off rn1 VSS sg13_lv_nmos w=0.6u l=0.13u    $ NAND3 driving the flop's reset, about 4 fF
XMRN2 rn1 ready rn2 VSS sg13_lv_nmos w=0.6u l=0.13u
XMRN3 rn2 done VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMRP1 reset_b wlen_off VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMRP2 reset_b ready VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMRP3 reset_b done VDD VDD sg13_lv_pmos w=0.4u l=0.13u

.ends ctrl
