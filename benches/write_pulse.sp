write pulse: pulse delivered by the control, and whether it writes the cell

* COLUMN BEHIND THE CONTROL
* One column of 16 cells behind the real control, decoder, replica, precharge,
* mux and sense amplifier; row 0, column 0 is written from 0 to 1.
XCTRL clk ra0 ra1 ra2 ra3 ca0 ca1 ca2 ca3 we din sae sadone raq0 raq1 raq2 raq3 caq0 caq1 caq2 caq3
+ weq dinq preb wlen wen vdd 0 ctrl
XREP wlen preb sae vdd 0 replica
XDEC raq0 raq1 raq2 raq3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 rowdec
XPWD bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4
+ blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 dl dlb preb wen dinq vdd 0 prech_wd
XMUX bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4
+ blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 caq0 caq1 caq2 caq3 wlen dl dlb vdd 0
+ colmux
XSA dl dlb sae weq dout sadone vdd 0 sense_amp
Cdout dout 0 20f
Cdl dl 0 25.6f
Cdlb dlb 0 25.6f
XA0 bl0 blb0 wl0 vdd 0 bitcell
XA1 bl0 blb0 wl1 vdd 0 bitcell
XA2 bl0 blb0 wl2 vdd 0 bitcell
XA3 bl0 blb0 wl3 vdd 0 bitcell
XA4 bl0 blb0 wl4 vdd 0 bitcell
XA5 bl0 blb0 wl5 vdd 0 bitcell
XA6 bl0 blb0 wl6 vdd 0 bitcell
XA7 bl0 blb0 wl7 vdd 0 bitcell
XA8 bl0 blb0 wl8 vdd 0 bitcell
XA9 bl0 blb0 wl9 vdd 0 bitcell
XA10 bl0 blb0 wl10 vdd 0 bitcell
XA11 bl0 blb0 wl11 vdd 0 bitcell
XA12 bl0 blb0 wl12 vdd 0 bitcell
XA13 bl0 blb0 wl13 vdd 0 bitcell
XA14 bl0 blb0 wl14 vdd 0 bitcell
XA15 bl0 blb0 wl15 vdd 0 bitcell

Vclk clk_src 0 pwl(0 0 4n 0 4.1n {vdd} 9n {vdd} 9.1n 0)
Rclk clk_src clk 1000
Vhigh high_src 0 {vdd}
Rwe high_src we 1000
Rdin high_src din 1000
Vlow low_src 0 0
Rra0 low_src ra0 1000
Rra1 low_src ra1 1000
Rra2 low_src ra2 1000
Rra3 low_src ra3 1000
Rca0 low_src ca0 1000
Rca1 low_src ca1 1000
Rca2 low_src ca2 1000
Rca3 low_src ca3 1000

Vdd vdd 0 {vdd}

* START STATE
.ic v(xa0.q)=0 v(xa0.qb)={vdd} v(xa1.q)=0 v(xa1.qb)={vdd}
.ic v(xa2.q)=0 v(xa2.qb)={vdd} v(xa3.q)=0 v(xa3.qb)={vdd}
.ic v(xa4.q)=0 v(xa4.qb)={vdd} v(xa5.q)=0 v(xa5.qb)={vdd}
.ic v(xa6.q)=0 v(xa6.qb)={vdd} v(xa7.q)=0 v(xa7.qb)={vdd}
.ic v(xa8.q)=0 v(xa8.qb)={vdd} v(xa9.q)=0 v(xa9.qb)={vdd}
.ic v(xa10.q)=0 v(xa10.qb)={vdd} v(xa11.q)=0 v(xa11.qb)={vdd}
.ic v(xa12.q)=0 v(xa12.qb)={vdd} v(xa13.q)=0 v(xa13.qb)={vdd}
.ic v(xa14.q)=0 v(xa14.qb)={vdd} v(xa15.q)=0 v(xa15.qb)={vdd}
.ic v(xsa.dout_int)=0 v(xsa.dout_b)={vdd} v(xsa.outl)={vdd} v(xsa.outr)={vdd}
.ic v(xctrl.xfp.net5)=0 v(xctrl.xfp.net1)={vdd} v(xctrl.pulse)=0

.csparam vh={vdd/2}
.save v(wl0) v(xa0.q) v(xa0.qb)
.option reltol=1e-3 klu
.tran 20p 14n uic

.control
run
meas tran wl_rise when v(wl0)=$&vh rise=1 td=3n
meas tran wl_fall when v(wl0)=$&vh fall=1 td=3n
meas tran q_end find v(xa0.q) at=13.9n
meas tran qb_end find v(xa0.qb) at=13.9n
let width = (wl_fall - wl_rise) * 1e9
let written = (q_end gt $&vh) * (qb_end lt $&vh)
echo "delivered_ns = $&width"
echo "written = $&written"
shell cat /proc/$$/stat
.endc
.end
