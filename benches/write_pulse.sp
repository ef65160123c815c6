write pulse: pulse delivered by the control, and whether it writes the cell
* Wire of the drawn array's global wordline, its complement and a group select, as extracted from the
* drawn array, and the rest of the written row's local wordline (three more cells and the strip's wire).
.param c_gwl_wire=22f c_gwlb_wire=28f c_gsb_wire=14.4f c_lwl_rest=8f

* COLUMN BEHIND THE CONTROL
* One column of 16 cells behind the real control, decoder, replica, precharge,
* mux and sense amplifier; row 0, column 0 is written from 0 to 1.
XCTRL clk ra0 ra1 ra2 ra3 ca0 ca1 ca2 ca3 we din sae sadone raq0 raq1 raq2 raq3 caq0 caq1 caq2 caq3
+ weq dinq preb wlen wen vdd 0 ctrl
XREP wlen weq preb sae vdd 0 replica
XDEC raq0 raq1 raq2 raq3 wlen gwl0 gwl1 gwl2 gwl3 gwl4 gwl5 gwl6 gwl7 gwl8 gwl9 gwl10 gwl11 gwl12
+ gwl13 gwl14 gwl15 gwlb0 gwlb1 gwlb2 gwlb3 gwlb4 gwlb5 gwlb6 gwlb7 gwlb8 gwlb9 gwlb10 gwlb11 gwlb12
+ gwlb13 gwlb14 gwlb15 vdd 0 rowdec
XPWD bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4
+ blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 dl dlb preb lowb0 lowb1 lowb2 lowb3
+ caq2 caq3 wen dinq vdd 0 prech_wd
XMUX bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4
+ blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 caq0 caq1 caq2 caq3 wlen preb dl dlb
+ gsb0 gsb1 gsb2 gsb3 lowb0 lowb1 lowb2 lowb3 vdd 0 colmux
XSA dl dlb sae weq dout sadone vdd 0 sense_amp
Cdout dout 0 20f
Cdl dl 0 27.5f
Cdlb dlb 0 27.5f
* The wire that the top (cells/sram256.spice) puts on every net between blocks that this column
* shares with it: 137.5 um across the array at 0.2 fF/um on DL, DLB, PREB, WLEN, WEN, CAQ2 and CAQ3,
* 30 um in the corner, and 10 um past prech_wd on each group select and bitline.
Cpreb preb 0 27.5f
Cwlen wlen 0 27.5f
Cwen wen 0 27.5f
Ccaq2 caq2 0 27.5f
Ccaq3 caq3 0 27.5f
Ccaq0 caq0 0 6f
Ccaq1 caq1 0 6f
Craq0 raq0 0 6f
Craq1 raq1 0 6f
Craq2 raq2 0 6f
Craq3 raq3 0 6f
Cdinq dinq 0 6f
Cweq weq 0 6f
Csae sae 0 6f
Csadone sadone 0 6f
Cgsbw0 gsb0 0 2f
Cgsbw1 gsb1 0 2f
Cgsbw2 gsb2 0 2f
Cgsbw3 gsb3 0 2f
Cblw0 bl0 0 2f
Cblbw0 blb0 0 2f
Cblw1 bl1 0 2f
Cblbw1 blb1 0 2f
Cblw2 bl2 0 2f
Cblbw2 blb2 0 2f
Cblw3 bl3 0 2f
Cblbw3 blb3 0 2f
Cblw4 bl4 0 2f
Cblbw4 blb4 0 2f
Cblw5 bl5 0 2f
Cblbw5 blb5 0 2f
Cblw6 bl6 0 2f
Cblbw6 blb6 0 2f
Cblw7 bl7 0 2f
Cblbw7 blb7 0 2f
Cblw8 bl8 0 2f
Cblbw8 blb8 0 2f
Cblw9 bl9 0 2f
Cblbw9 blb9 0 2f
Cblw10 bl10 0 2f
Cblbw10 blb10 0 2f
Cblw11 bl11 0 2f
Cblbw11 blb11 0 2f
Cblw12 bl12 0 2f
Cblbw12 blb12 0 2f
Cblw13 bl13 0 2f
Cblbw13 blb13 0 2f
Cblw14 bl14 0 2f
Cblbw14 blb14 0 2f
Cblw15 bl15 0 2f
Cblbw15 blb15 0 2f
* local gates of group 0, and the drawn array's wire on the global lines
XL0 gwl0 gwlb0 gsb0 lwl0 vdd 0 wl_gate
XL1 gwl1 gwlb1 gsb0 lwl1 vdd 0 wl_gate
XL2 gwl2 gwlb2 gsb0 lwl2 vdd 0 wl_gate
XL3 gwl3 gwlb3 gsb0 lwl3 vdd 0 wl_gate
XL4 gwl4 gwlb4 gsb0 lwl4 vdd 0 wl_gate
XL5 gwl5 gwlb5 gsb0 lwl5 vdd 0 wl_gate
XL6 gwl6 gwlb6 gsb0 lwl6 vdd 0 wl_gate
XL7 gwl7 gwlb7 gsb0 lwl7 vdd 0 wl_gate
XL8 gwl8 gwlb8 gsb0 lwl8 vdd 0 wl_gate
XL9 gwl9 gwlb9 gsb0 lwl9 vdd 0 wl_gate
XL10 gwl10 gwlb10 gsb0 lwl10 vdd 0 wl_gate
XL11 gwl11 gwlb11 gsb0 lwl11 vdd 0 wl_gate
XL12 gwl12 gwlb12 gsb0 lwl12 vdd 0 wl_gate
XL13 gwl13 gwlb13 gsb0 lwl13 vdd 0 wl_gate
XL14 gwl14 gwlb14 gsb0 lwl14 vdd 0 wl_gate
XL15 gwl15 gwlb15 gsb0 lwl15 vdd 0 wl_gate
Cgwl0 gwl0 0 {c_gwl_wire}
Cgwlb0 gwlb0 0 {c_gwlb_wire}
Cgwl1 gwl1 0 {c_gwl_wire}
Cgwlb1 gwlb1 0 {c_gwlb_wire}
Cgwl2 gwl2 0 {c_gwl_wire}
Cgwlb2 gwlb2 0 {c_gwlb_wire}
Cgwl3 gwl3 0 {c_gwl_wire}
Cgwlb3 gwlb3 0 {c_gwlb_wire}
Cgwl4 gwl4 0 {c_gwl_wire}
Cgwlb4 gwlb4 0 {c_gwlb_wire}
Cgwl5 gwl5 0 {c_gwl_wire}
Cgwlb5 gwlb5 0 {c_gwlb_wire}
Cgwl6 gwl6 0 {c_gwl_wire}
Cgwlb6 gwlb6 0 {c_gwlb_wire}
Cgwl7 gwl7 0 {c_gwl_wire}
Cgwlb7 gwlb7 0 {c_gwlb_wire}
Cgwl8 gwl8 0 {c_gwl_wire}
Cgwlb8 gwlb8 0 {c_gwlb_wire}
Cgwl9 gwl9 0 {c_gwl_wire}
Cgwlb9 gwlb9 0 {c_gwlb_wire}
Cgwl10 gwl10 0 {c_gwl_wire}
Cgwlb10 gwlb10 0 {c_gwlb_wire}
Cgwl11 gwl11 0 {c_gwl_wire}
Cgwlb11 gwlb11 0 {c_gwlb_wire}
Cgwl12 gwl12 0 {c_gwl_wire}
Cgwlb12 gwlb12 0 {c_gwlb_wire}
Cgwl13 gwl13 0 {c_gwl_wire}
Cgwlb13 gwlb13 0 {c_gwlb_wire}
Cgwl14 gwl14 0 {c_gwl_wire}
Cgwlb14 gwlb14 0 {c_gwlb_wire}
Cgwl15 gwl15 0 {c_gwl_wire}
Cgwlb15 gwlb15 0 {c_gwlb_wire}
Cgsb0 gsb0 0 {c_gsb_wire}
XA0 bl0 blb0 lwl0 vdd 0 bitcell
Clwl0 lwl0 0 {c_lwl_rest}
XA1 bl0 blb0 lwl1 vdd 0 bitcell
XA2 bl0 blb0 lwl2 vdd 0 bitcell
XA3 bl0 blb0 lwl3 vdd 0 bitcell
XA4 bl0 blb0 lwl4 vdd 0 bitcell
XA5 bl0 blb0 lwl5 vdd 0 bitcell
XA6 bl0 blb0 lwl6 vdd 0 bitcell
XA7 bl0 blb0 lwl7 vdd 0 bitcell
XA8 bl0 blb0 lwl8 vdd 0 bitcell
XA9 bl0 blb0 lwl9 vdd 0 bitcell
XA10 bl0 blb0 lwl10 vdd 0 bitcell
XA11 bl0 blb0 lwl11 vdd 0 bitcell
XA12 bl0 blb0 lwl12 vdd 0 bitcell
XA13 bl0 blb0 lwl13 vdd 0 bitcell
XA14 bl0 blb0 lwl14 vdd 0 bitcell
XA15 bl0 blb0 lwl15 vdd 0 bitcell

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
.save v(lwl0) v(xa0.q) v(xa0.qb)
.option reltol=1e-3 klu
.tran 20p 14n uic

.control
run
meas tran wl_rise when v(lwl0)=$&vh rise=1 td=3n
meas tran wl_fall when v(lwl0)=$&vh fall=1 td=3n
meas tran q_end find v(xa0.q) at=13.9n
meas tran qb_end find v(xa0.qb) at=13.9n
let width = (wl_fall - wl_rise) * 1e9
let written = (q_end gt $&vh) * (qb_end lt $&vh)
echo "delivered_ns = $&width"
echo "written = $&written"
shell cat /proc/$$/stat
.endc
.end
