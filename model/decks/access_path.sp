* READ PATH
* The macro's periphery around row 0, column 0, with the cells of the selected row only.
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

* LOCAL WORDLINE GATES
* Row 0's four gates, the other rows' gates of group 0 on the group select, and the drawn array's
* wire on row 0's global lines and on the group selects, as extracted.
XL0G0 gwl0 gwlb0 gsb0 lwl0g0 vdd 0 wl_gate
XL1G0 gwl1 gwlb1 gsb0 lwl1g0 vdd 0 wl_gate
XL2G0 gwl2 gwlb2 gsb0 lwl2g0 vdd 0 wl_gate
XL3G0 gwl3 gwlb3 gsb0 lwl3g0 vdd 0 wl_gate
XL4G0 gwl4 gwlb4 gsb0 lwl4g0 vdd 0 wl_gate
XL5G0 gwl5 gwlb5 gsb0 lwl5g0 vdd 0 wl_gate
XL6G0 gwl6 gwlb6 gsb0 lwl6g0 vdd 0 wl_gate
XL7G0 gwl7 gwlb7 gsb0 lwl7g0 vdd 0 wl_gate
XL8G0 gwl8 gwlb8 gsb0 lwl8g0 vdd 0 wl_gate
XL9G0 gwl9 gwlb9 gsb0 lwl9g0 vdd 0 wl_gate
XL10G0 gwl10 gwlb10 gsb0 lwl10g0 vdd 0 wl_gate
XL11G0 gwl11 gwlb11 gsb0 lwl11g0 vdd 0 wl_gate
XL12G0 gwl12 gwlb12 gsb0 lwl12g0 vdd 0 wl_gate
XL13G0 gwl13 gwlb13 gsb0 lwl13g0 vdd 0 wl_gate
XL14G0 gwl14 gwlb14 gsb0 lwl14g0 vdd 0 wl_gate
XL15G0 gwl15 gwlb15 gsb0 lwl15g0 vdd 0 wl_gate
XL0G1 gwl0 gwlb0 gsb1 lwl0g1 vdd 0 wl_gate
XL0G2 gwl0 gwlb0 gsb2 lwl0g2 vdd 0 wl_gate
XL0G3 gwl0 gwlb0 gsb3 lwl0g3 vdd 0 wl_gate
Cgwl0 gwl0 0 22f
Cgwlb0 gwlb0 0 28f
Cgsb0 gsb0 0 14.4f
Cgsb1 gsb1 0 14.4f
Cgsb2 gsb2 0 14.4f
Cgsb3 gsb3 0 14.4f
Vdd vdd 0 {vdd}

* SELECTED ROW
XC0 bl0 blb0 lwl0g0 vdd 0 bitcell
XC1 bl1 blb1 lwl0g0 vdd 0 bitcell
XC2 bl2 blb2 lwl0g0 vdd 0 bitcell
XC3 bl3 blb3 lwl0g0 vdd 0 bitcell
XC4 bl4 blb4 lwl0g1 vdd 0 bitcell
XC5 bl5 blb5 lwl0g1 vdd 0 bitcell
XC6 bl6 blb6 lwl0g1 vdd 0 bitcell
XC7 bl7 blb7 lwl0g1 vdd 0 bitcell
XC8 bl8 blb8 lwl0g2 vdd 0 bitcell
XC9 bl9 blb9 lwl0g2 vdd 0 bitcell
XC10 bl10 blb10 lwl0g2 vdd 0 bitcell
XC11 bl11 blb11 lwl0g2 vdd 0 bitcell
XC12 bl12 blb12 lwl0g3 vdd 0 bitcell
XC13 bl13 blb13 lwl0g3 vdd 0 bitcell
XC14 bl14 blb14 lwl0g3 vdd 0 bitcell
XC15 bl15 blb15 lwl0g3 vdd 0 bitcell

* DATA-LINE WIRE
Cdl dl 0 {c_dl_wire}
Cdlb dlb 0 {c_dlb_wire}

* INPUTS
* Every input comes through 1 kOhm, and the clock rises at t_edge with a 100 ps edge.
Vclk clk_src 0 pwl(0 0 {t_edge} 0 {t_edge + 100p} {vdd})
Rclk clk_src clk 1k
Rra0 ra0 0 1k
Rra1 ra1 0 1k
Rra2 ra2 0 1k
Rra3 ra3 0 1k
Rca0 ca0 0 1k
Rca1 ca1 0 1k
Rca2 ca2 0 1k
Rca3 ca3 0 1k
Rwe we 0 1k
Rdin din 0 1k

* START STATE
.ic v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)={vdd} v(xc1.qb)=0
.ic v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)={vdd} v(xc5.qb)=0
.ic v(xc6.q)=0 v(xc6.qb)={vdd} v(xc7.q)={vdd} v(xc7.qb)=0
.ic v(xc8.q)=0 v(xc8.qb)={vdd} v(xc9.q)={vdd} v(xc9.qb)=0
.ic v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)={vdd} v(xc11.qb)=0
.ic v(xc12.q)=0 v(xc12.qb)={vdd} v(xc13.q)={vdd} v(xc13.qb)=0
.ic v(xc14.q)=0 v(xc14.qb)={vdd} v(xc15.q)={vdd} v(xc15.qb)=0
.ic v(xsa.dout_int)={vdd} v(xsa.dout_b)=0 v(xsa.outl)={vdd} v(xsa.outr)={vdd}
.ic v(xctrl.xfp.net5)=0 v(xctrl.xfp.net1)={vdd} v(xctrl.pulse)=0 v(sadone)=0

* RUN
.save v(clk) v(lwl0g0) v(sae) v(xrep.rwl) v(xrep.rbl) v(xrep.det) v(dout)
.csparam vh={vdd/2}
.csparam v10={0.1*vdd}
.csparam v90={0.9*vdd}
.csparam v_trip_point={v_trip_point}
.csparam t_stop={t_edge + 6n}

* KLU: the extracted cells and their wire capacitors make the matrix a fair part of the cost
.option klu
.control
tran 10p $&t_stop

* EDGES
meas tran t_clk when v(clk)=$&vh rise=1
meas tran t_wl when v(lwl0g0)=$&vh rise=1
meas tran t_wl_close when v(lwl0g0)=$&vh fall=1
meas tran t_wl_10 when v(lwl0g0)=$&v10 rise=1
meas tran t_wl_90 when v(lwl0g0)=$&v90 rise=1
meas tran t_sae when v(sae)=$&vh rise=1
meas tran t_sae_10 when v(sae)=$&v10 rise=1
meas tran t_sae_90 when v(sae)=$&v90 rise=1
meas tran t_rwl when v(xrep.rwl)=$&vh rise=1
meas tran t_rbl when v(xrep.rbl)=$&v_trip_point fall=1

* TERMS
let t_clk_wl = t_wl - t_clk
let t_wl_sae = t_sae - t_wl
let t_wl_open = t_wl_close - t_wl
let t_wl_edge = t_wl_90 - t_wl_10
let t_sae_edge = t_sae_90 - t_sae_10
let t_rwl_rbl = t_rbl - t_rwl
echo "t_clk_wl = $&t_clk_wl"
echo "t_wl_sae = $&t_wl_sae"
echo "t_wl_open = $&t_wl_open"
echo "t_wl_edge = $&t_wl_edge"
echo "t_sae_edge = $&t_sae_edge"
echo "t_rwl_rbl = $&t_rwl_rbl"
shell cat /proc/$$/stat
.endc
