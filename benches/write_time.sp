write time: pulse delivered by the control against the shortest pulse that writes
.param pw=2

* DELIVERED PULSE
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

* SHORTEST PULSE
* The same column with its decoder, precharge and mux, driven from sources:
* WLEN and WEN open for pw ns, precharge off around them.
XDECS s_low s_low s_low s_low s_wlen s_wl0 s_wl1 s_wl2 s_wl3 s_wl4 s_wl5 s_wl6 s_wl7 s_wl8 s_wl9
+ s_wl10 s_wl11 s_wl12 s_wl13 s_wl14 s_wl15 vdd 0 rowdec
XPWDS s_bl0 s_bl1 s_bl2 s_bl3 s_bl4 s_bl5 s_bl6 s_bl7 s_bl8 s_bl9 s_bl10 s_bl11 s_bl12 s_bl13 s_bl14
+ s_bl15 s_blb0 s_blb1 s_blb2 s_blb3 s_blb4 s_blb5 s_blb6 s_blb7 s_blb8 s_blb9 s_blb10 s_blb11
+ s_blb12 s_blb13 s_blb14 s_blb15 s_dl s_dlb s_preb s_wlen s_dinq vdd 0 prech_wd
XMUXS s_bl0 s_bl1 s_bl2 s_bl3 s_bl4 s_bl5 s_bl6 s_bl7 s_bl8 s_bl9 s_bl10 s_bl11 s_bl12 s_bl13 s_bl14
+ s_bl15 s_blb0 s_blb1 s_blb2 s_blb3 s_blb4 s_blb5 s_blb6 s_blb7 s_blb8 s_blb9 s_blb10 s_blb11
+ s_blb12 s_blb13 s_blb14 s_blb15 s_low s_low s_low s_low s_wlen s_dl s_dlb vdd 0 colmux
Cdls s_dl 0 25.6f
Cdlbs s_dlb 0 25.6f
XB0 s_bl0 s_blb0 s_wl0 vdd 0 bitcell
XB1 s_bl0 s_blb0 s_wl1 vdd 0 bitcell
XB2 s_bl0 s_blb0 s_wl2 vdd 0 bitcell
XB3 s_bl0 s_blb0 s_wl3 vdd 0 bitcell
XB4 s_bl0 s_blb0 s_wl4 vdd 0 bitcell
XB5 s_bl0 s_blb0 s_wl5 vdd 0 bitcell
XB6 s_bl0 s_blb0 s_wl6 vdd 0 bitcell
XB7 s_bl0 s_blb0 s_wl7 vdd 0 bitcell
XB8 s_bl0 s_blb0 s_wl8 vdd 0 bitcell
XB9 s_bl0 s_blb0 s_wl9 vdd 0 bitcell
XB10 s_bl0 s_blb0 s_wl10 vdd 0 bitcell
XB11 s_bl0 s_blb0 s_wl11 vdd 0 bitcell
XB12 s_bl0 s_blb0 s_wl12 vdd 0 bitcell
XB13 s_bl0 s_blb0 s_wl13 vdd 0 bitcell
XB14 s_bl0 s_blb0 s_wl14 vdd 0 bitcell
XB15 s_bl0 s_blb0 s_wl15 vdd 0 bitcell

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
.save v(wl0) v(s_wl0) v(xa0.q) v(xa0.qb) v(xb0.q) v(xb0.qb)
.option reltol=1e-3 klu
* The run starts from the start state (uic): an operating point of the two
* columns took about a minute of gmin stepping for every step of the search.
.tran 20p 14n uic

.control
run
meas tran wl_rise when v(wl0)=$&vh rise=1 td=3n
meas tran wl_fall when v(wl0)=$&vh fall=1 td=3n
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
    meas tran s_rise when v(s_wl0)=$&vh rise=1 td=3n
    meas tran s_fall when v(s_wl0)=$&vh fall=1 td=3n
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
