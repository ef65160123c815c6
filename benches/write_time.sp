write time: pulse delivered by the control against the shortest pulse that writes
.param pw=2
* Wire of the drawn array's global wordline, its complement and a group select, as extracted from the
* drawn array, and the rest of the written row's local wordline (three more cells and the strip's wire).
.param c_gwl_wire=22f c_gwlb_wire=28f c_gsb_wire=14.4f c_lwl_rest=8f

* DELIVERED PULSE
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

* SHORTEST PULSE
* The same column with its decoder, precharge and mux, driven from sources:
* WLEN and WEN open for pw ns, precharge off around them.
XDECS s_low s_low s_low s_low s_wlen s_gwl0 s_gwl1 s_gwl2 s_gwl3 s_gwl4 s_gwl5 s_gwl6 s_gwl7 s_gwl8
+ s_gwl9 s_gwl10 s_gwl11 s_gwl12 s_gwl13 s_gwl14 s_gwl15 s_gwlb0 s_gwlb1 s_gwlb2 s_gwlb3 s_gwlb4
+ s_gwlb5 s_gwlb6 s_gwlb7 s_gwlb8 s_gwlb9 s_gwlb10 s_gwlb11 s_gwlb12 s_gwlb13 s_gwlb14 s_gwlb15 vdd
+ 0 rowdec
XPWDS s_bl0 s_bl1 s_bl2 s_bl3 s_bl4 s_bl5 s_bl6 s_bl7 s_bl8 s_bl9 s_bl10 s_bl11 s_bl12 s_bl13 s_bl14
+ s_bl15 s_blb0 s_blb1 s_blb2 s_blb3 s_blb4 s_blb5 s_blb6 s_blb7 s_blb8 s_blb9 s_blb10 s_blb11
+ s_blb12 s_blb13 s_blb14 s_blb15 s_dl s_dlb s_preb s_lowb0 s_lowb1 s_lowb2 s_lowb3 s_low s_low
+ s_wlen s_dinq vdd 0 prech_wd
XMUXS s_bl0 s_bl1 s_bl2 s_bl3 s_bl4 s_bl5 s_bl6 s_bl7 s_bl8 s_bl9 s_bl10 s_bl11 s_bl12 s_bl13 s_bl14
+ s_bl15 s_blb0 s_blb1 s_blb2 s_blb3 s_blb4 s_blb5 s_blb6 s_blb7 s_blb8 s_blb9 s_blb10 s_blb11
+ s_blb12 s_blb13 s_blb14 s_blb15 s_low s_low s_low s_low s_wlen s_preb s_dl s_dlb s_gsb0 s_gsb1
+ s_gsb2 s_gsb3 s_lowb0 s_lowb1 s_lowb2 s_lowb3 vdd 0 colmux
Cdls s_dl 0 27.5f
Cdlbs s_dlb 0 27.5f
XLS0 s_gwl0 s_gwlb0 s_gsb0 s_lwl0 vdd 0 wl_gate
XLS1 s_gwl1 s_gwlb1 s_gsb0 s_lwl1 vdd 0 wl_gate
XLS2 s_gwl2 s_gwlb2 s_gsb0 s_lwl2 vdd 0 wl_gate
XLS3 s_gwl3 s_gwlb3 s_gsb0 s_lwl3 vdd 0 wl_gate
XLS4 s_gwl4 s_gwlb4 s_gsb0 s_lwl4 vdd 0 wl_gate
XLS5 s_gwl5 s_gwlb5 s_gsb0 s_lwl5 vdd 0 wl_gate
XLS6 s_gwl6 s_gwlb6 s_gsb0 s_lwl6 vdd 0 wl_gate
XLS7 s_gwl7 s_gwlb7 s_gsb0 s_lwl7 vdd 0 wl_gate
XLS8 s_gwl8 s_gwlb8 s_gsb0 s_lwl8 vdd 0 wl_gate
XLS9 s_gwl9 s_gwlb9 s_gsb0 s_lwl9 vdd 0 wl_gate
XLS10 s_gwl10 s_gwlb10 s_gsb0 s_lwl10 vdd 0 wl_gate
XLS11 s_gwl11 s_gwlb11 s_gsb0 s_lwl11 vdd 0 wl_gate
XLS12 s_gwl12 s_gwlb12 s_gsb0 s_lwl12 vdd 0 wl_gate
XLS13 s_gwl13 s_gwlb13 s_gsb0 s_lwl13 vdd 0 wl_gate
XLS14 s_gwl14 s_gwlb14 s_gsb0 s_lwl14 vdd 0 wl_gate
XLS15 s_gwl15 s_gwlb15 s_gsb0 s_lwl15 vdd 0 wl_gate
Cgwls0 s_gwl0 0 {c_gwl_wire}
Cgwlbs0 s_gwlb0 0 {c_gwlb_wire}
Cgwls1 s_gwl1 0 {c_gwl_wire}
Cgwlbs1 s_gwlb1 0 {c_gwlb_wire}
Cgwls2 s_gwl2 0 {c_gwl_wire}
Cgwlbs2 s_gwlb2 0 {c_gwlb_wire}
Cgwls3 s_gwl3 0 {c_gwl_wire}
Cgwlbs3 s_gwlb3 0 {c_gwlb_wire}
Cgwls4 s_gwl4 0 {c_gwl_wire}
Cgwlbs4 s_gwlb4 0 {c_gwlb_wire}
Cgwls5 s_gwl5 0 {c_gwl_wire}
Cgwlbs5 s_gwlb5 0 {c_gwlb_wire}
Cgwls6 s_gwl6 0 {c_gwl_wire}
Cgwlbs6 s_gwlb6 0 {c_gwlb_wire}
Cgwls7 s_gwl7 0 {c_gwl_wire}
Cgwlbs7 s_gwlb7 0 {c_gwlb_wire}
Cgwls8 s_gwl8 0 {c_gwl_wire}
Cgwlbs8 s_gwlb8 0 {c_gwlb_wire}
Cgwls9 s_gwl9 0 {c_gwl_wire}
Cgwlbs9 s_gwlb9 0 {c_gwlb_wire}
Cgwls10 s_gwl10 0 {c_gwl_wire}
Cgwlbs10 s_gwlb10 0 {c_gwlb_wire}
Cgwls11 s_gwl11 0 {c_gwl_wire}
Cgwlbs11 s_gwlb11 0 {c_gwlb_wire}
Cgwls12 s_gwl12 0 {c_gwl_wire}
Cgwlbs12 s_gwlb12 0 {c_gwlb_wire}
Cgwls13 s_gwl13 0 {c_gwl_wire}
Cgwlbs13 s_gwlb13 0 {c_gwlb_wire}
Cgwls14 s_gwl14 0 {c_gwl_wire}
Cgwlbs14 s_gwlb14 0 {c_gwlb_wire}
Cgwls15 s_gwl15 0 {c_gwl_wire}
Cgwlbs15 s_gwlb15 0 {c_gwlb_wire}
Cgsbs0 s_gsb0 0 {c_gsb_wire}
XB0 s_bl0 s_blb0 s_lwl0 vdd 0 bitcell
Clwls0 s_lwl0 0 {c_lwl_rest}
XB1 s_bl0 s_blb0 s_lwl1 vdd 0 bitcell
XB2 s_bl0 s_blb0 s_lwl2 vdd 0 bitcell
XB3 s_bl0 s_blb0 s_lwl3 vdd 0 bitcell
XB4 s_bl0 s_blb0 s_lwl4 vdd 0 bitcell
XB5 s_bl0 s_blb0 s_lwl5 vdd 0 bitcell
XB6 s_bl0 s_blb0 s_lwl6 vdd 0 bitcell
XB7 s_bl0 s_blb0 s_lwl7 vdd 0 bitcell
XB8 s_bl0 s_blb0 s_lwl8 vdd 0 bitcell
XB9 s_bl0 s_blb0 s_lwl9 vdd 0 bitcell
XB10 s_bl0 s_blb0 s_lwl10 vdd 0 bitcell
XB11 s_bl0 s_blb0 s_lwl11 vdd 0 bitcell
XB12 s_bl0 s_blb0 s_lwl12 vdd 0 bitcell
XB13 s_bl0 s_blb0 s_lwl13 vdd 0 bitcell
XB14 s_bl0 s_blb0 s_lwl14 vdd 0 bitcell
XB15 s_bl0 s_blb0 s_lwl15 vdd 0 bitcell

Vswlen s_wlen_src 0 pwl(0 0 4n 0 4.1n {vdd} {4n+pw*1n} {vdd} {4.1n+pw*1n} 0)
Rswlen s_wlen_src s_wlen 200
Vspreb s_preb_src 0 pwl(0 0 3.8n 0 3.9n {vdd} {4.4n+pw*1n} {vdd} {4.5n+pw*1n} 0)
Rspreb s_preb_src s_preb 200
Rsdinq high_src s_dinq 1000
Rslow low_src s_low 1000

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
.ic v(xb0.q)=0 v(xb0.qb)={vdd} v(xb1.q)=0 v(xb1.qb)={vdd}
.ic v(xb2.q)=0 v(xb2.qb)={vdd} v(xb3.q)=0 v(xb3.qb)={vdd}
.ic v(xb4.q)=0 v(xb4.qb)={vdd} v(xb5.q)=0 v(xb5.qb)={vdd}
.ic v(xb6.q)=0 v(xb6.qb)={vdd} v(xb7.q)=0 v(xb7.qb)={vdd}
.ic v(xb8.q)=0 v(xb8.qb)={vdd} v(xb9.q)=0 v(xb9.qb)={vdd}
.ic v(xb10.q)=0 v(xb10.qb)={vdd} v(xb11.q)=0 v(xb11.qb)={vdd}
.ic v(xb12.q)=0 v(xb12.qb)={vdd} v(xb13.q)=0 v(xb13.qb)={vdd}
.ic v(xb14.q)=0 v(xb14.qb)={vdd} v(xb15.q)=0 v(xb15.qb)={vdd}
.ic v(xsa.dout_int)=0 v(xsa.dout_b)={vdd} v(xsa.outl)={vdd} v(xsa.outr)={vdd}
.ic v(xctrl.xfp.net5)=0 v(xctrl.xfp.net1)={vdd} v(xctrl.pulse)=0

.csparam vh={vdd/2}
.save v(lwl0) v(s_lwl0) v(xa0.q) v(xa0.qb) v(xb0.q) v(xb0.qb)
.option reltol=1e-3 klu
* The run starts from the start state (uic): an operating point of the two
* columns took about a minute of gmin stepping for every step of the search.
.tran 20p 14n uic

.control
run
meas tran wl_rise when v(lwl0)=$&vh rise=1 td=3n
meas tran wl_fall when v(lwl0)=$&vh fall=1 td=3n
meas tran delivered_q find v(xa0.q) at=13.9n
let width = (wl_fall - wl_rise) * 1e9
set delivered = "$&width"
if delivered_q < $&vh
  echo "write_time: the delivered pulse did not write the cell"
  set delivered = 0
end

* Bisection on the source pulse. Vectors don't survive the next run, so the
* search keeps its state in variables.
set low = 0.02
set high = 4
set shortest = 1000
set step = 0
while $step < 8
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam pw = $middle
  reset
  run
  meas tran flipped_q find v(xb0.q) at=13.9n
  if flipped_q > $&vh
    set high = $middle
    meas tran s_rise when v(s_lwl0)=$&vh rise=1 td=3n
    meas tran s_fall when v(s_lwl0)=$&vh fall=1 td=3n
    let width = (s_fall - s_rise) * 1e9
    set shortest = "$&width"
  else
    set low = $middle
  end
  let next = $step + 1
  set step = "$&next"
end

let ratio = $delivered / $shortest
echo "delivered_ns = $delivered"
echo "shortest_ns = $shortest"
echo "pulse_ratio = $&ratio"
shell cat /proc/$$/stat
.endc
.end
