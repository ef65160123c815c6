.subckt sense_amp DL DLB SAE WEQ DOUT SADONE VDD VSS

* READ-ONLY CLOCK
XMWQN weqb WEQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u          $ static in a read
XMWQP weqb WEQ VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMCKN1 clkb SAE ckm VSS sg13_lv_nmos w=1.5u l=0.13u         $ series pair at twice the inverter's width
XMCKN2 ckm weqb VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XMCKP1 clkb SAE VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMCKP2 clkb weqb VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMCLKN clk clkb VSS VSS sg13_lv_nmos w=1.5u l=0.13u         $ clk drives 3.5 um of gates
XMCLKP clk clkb VDD VDD sg13_lv_pmos w=3.0u l=0.13u

* STRONGARM LATCH
XMTAIL tail clk VSS VSS sg13_lv_nmos w=1.5u l=0.13u         $ weak tail, keeps the input pair's gain high
XMINL xl DL tail VSS sg13_lv_nmos w=4.0u l=0.15u             $ W*L = 0.6 um2, Vt sigma 5 mV a device
XMINR xr DLB tail VSS sg13_lv_nmos w=4.0u l=0.15u
XMNL outl outr xl VSS sg13_lv_nmos w=2.0u l=0.2u           $ W*L = 0.4 um2, its mismatch dominated the offset
XMNR outr outl xr VSS sg13_lv_nmos w=2.0u l=0.2u
XMPL outl outr VDD VDD sg13_lv_pmos w=1.5u l=0.15u          $ restores the losing output
XMPR outr outl VDD VDD sg13_lv_pmos w=1.5u l=0.15u

* RESET WHILE CLK LOW
XMRSTL outl clk VDD VDD sg13_lv_pmos w=0.5u l=0.13u         $ restores about 10 fF within 100 ps at ss
XMRSTR outr clk VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMRSTXL xl clk VDD VDD sg13_lv_pmos w=0.5u l=0.13u          $ resets the internal nodes to erase the last decision
XMRSTXR xr clk VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* SR LATCH HOLDING THE DATA
* Each side is set high by its own StrongARM output and pulled low through an inverter from the
* other, so no edge waits for the losing output to recover from its common-mode dip.
XMSETLN setl outl VSS VSS sg13_lv_nmos w=0.5u l=0.13u        $ inverts outl for the pull-down of dout_b
XMSETLP setl outl VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMSETRN setr outr VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMSETRP setr outr VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMUPL dout_int outl VDD VDD sg13_lv_pmos w=1.0u l=0.13u     $ overpowers the keeper
XMUPR dout_b outr VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMDNL dout_b setl VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XMDNR dout_int setr VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XMKLN dout_int dout_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u   $ keeper, a third of the set and reset devices
XMKLP dout_int dout_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMKRN dout_b dout_int VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMKRP dout_b dout_int VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* DONE FLAG
* A low threshold keeps SADONE low through the common-mode dip of outl and outr early in a
* decision, so the data-line precharge cannot return before the latch has resolved.
XMDONEN1 SADONE outl dn1 VSS sg13_lv_nmos w=1.0u l=0.13u      $ strong pull-down, low threshold
XMDONEN2 dn1 outr VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XMDONEP1 SADONE outl VDD VDD sg13_lv_pmos w=0.3u l=0.13u      $ weak pull-up, low threshold
XMDONEP2 SADONE outr VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* OUTPUT DRIVER
XMDON DOUT dout_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u       $ 20 fF load within 100 ps at ss
XMDOP DOUT dout_b VDD VDD sg13_lv_pmos w=3.0u l=0.13u

.ends
