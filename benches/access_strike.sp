Access-phase strike: cells struck while a read or a write holds their bitlines low or opens their wordline

.param access=0 state=1 strike=0 col=-1 tstrike=5n clocked=1 flipramp=0
.param other={1-state}
.param s0={col==0 ? state : 1-state}
.param s1={col==1 ? state : 1-state}
.param c_dl_wire=27.5f c_gwl_wire=22f c_gwlb_wire=28f c_gsb_wire=14.4f

* CONTROL AND PERIPHERY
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
XSENSE dl dlb sae weq dout sadone vdd 0 sense_amp
Cdout dout 0 20f
Cdl dl 0 {c_dl_wire}  $ data-line wire across the drawn array, as the macro
Cdlb dlb 0 {c_dl_wire}

* GLOBAL LINES
* Wire of the drawn array's global wordlines, their complements and the group selects, as extracted from
* the drawn array, which these separate cells do not carry.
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
Cgsb1 gsb1 0 {c_gsb_wire}
Cgsb2 gsb2 0 {c_gsb_wire}
Cgsb3 gsb3 0 {c_gsb_wire}

* LOCAL WORDLINE GATES
* Every row's gate of group 0, which holds the accessed column 0 and the held column 1, and row 0's gates
* of the closed groups 1 to 3.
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

* ARRAY
* Column 0 is the accessed column and column 1 a held one of the same group, each with 16 cells. Row 0
* is whole in groups 0 and 1, so the open local wordline carries its four cells and the closed group's
* row 0 can be struck. Bitlines 2 to 7 hold only that row's cell, and 8 to 15 none, and are left to their
* precharge: with an ideal supply they reach the struck columns only through the wordline.
XR0C0 bl0 blb0 lwl0g0 vdd 0 bitcell
XR1C0 bl0 blb0 lwl1g0 vdd 0 bitcell
XR2C0 bl0 blb0 lwl2g0 vdd 0 bitcell
XR3C0 bl0 blb0 lwl3g0 vdd 0 bitcell
XR4C0 bl0 blb0 lwl4g0 vdd 0 bitcell
XR5C0 bl0 blb0 lwl5g0 vdd 0 bitcell
XR6C0 bl0 blb0 lwl6g0 vdd 0 bitcell
XR7C0 bl0 blb0 lwl7g0 vdd 0 bitcell
XR8C0 bl0 blb0 lwl8g0 vdd 0 bitcell
XR9C0 bl0 blb0 lwl9g0 vdd 0 bitcell
XR10C0 bl0 blb0 lwl10g0 vdd 0 bitcell
XR11C0 bl0 blb0 lwl11g0 vdd 0 bitcell
XR12C0 bl0 blb0 lwl12g0 vdd 0 bitcell
XR13C0 bl0 blb0 lwl13g0 vdd 0 bitcell
XR14C0 bl0 blb0 lwl14g0 vdd 0 bitcell
XR15C0 bl0 blb0 lwl15g0 vdd 0 bitcell

XR0C1 bl1 blb1 lwl0g0 vdd 0 bitcell
XR1C1 bl1 blb1 lwl1g0 vdd 0 bitcell
XR2C1 bl1 blb1 lwl2g0 vdd 0 bitcell
XR3C1 bl1 blb1 lwl3g0 vdd 0 bitcell
XR4C1 bl1 blb1 lwl4g0 vdd 0 bitcell
XR5C1 bl1 blb1 lwl5g0 vdd 0 bitcell
XR6C1 bl1 blb1 lwl6g0 vdd 0 bitcell
XR7C1 bl1 blb1 lwl7g0 vdd 0 bitcell
XR8C1 bl1 blb1 lwl8g0 vdd 0 bitcell
XR9C1 bl1 blb1 lwl9g0 vdd 0 bitcell
XR10C1 bl1 blb1 lwl10g0 vdd 0 bitcell
XR11C1 bl1 blb1 lwl11g0 vdd 0 bitcell
XR12C1 bl1 blb1 lwl12g0 vdd 0 bitcell
XR13C1 bl1 blb1 lwl13g0 vdd 0 bitcell
XR14C1 bl1 blb1 lwl14g0 vdd 0 bitcell
XR15C1 bl1 blb1 lwl15g0 vdd 0 bitcell

XR0C2 bl2 blb2 lwl0g0 vdd 0 bitcell
XR0C3 bl3 blb3 lwl0g0 vdd 0 bitcell
XR0C4 bl4 blb4 lwl0g1 vdd 0 bitcell
XR0C5 bl5 blb5 lwl0g1 vdd 0 bitcell
XR0C6 bl6 blb6 lwl0g1 vdd 0 bitcell
XR0C7 bl7 blb7 lwl0g1 vdd 0 bitcell

* INPUTS
* Row 0, column 0 is read (access=0) or written (access=1) from the clock edge at 4 ns.
Vclk clk_src 0 pwl(0 0 4n 0 4.1n {vdd*clocked} 9n {vdd*clocked} 9.1n 0)
Rclk clk_src clk 1000
Vwe we_src 0 {access*vdd}
Rwe we_src we 1000
Vdin din_src 0 {other*vdd}
Rdin din_src din 1000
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

* STRIKE DEVICES
* Each twin is the size of the device it crosses, with its junctions near zero since the struck device
* already carries them, and its gate turns on at tstrike for 1 ns, which the control below sets from the
* no-strike run. Only the selected twin's gate moves, and only its drain is joined to the far node (1
* ohm against 1 Tohm). Every other twin has its drain and source on the same node, so it carries no
* current and leaves no node floating.
.param tiny=1e-16

* row 15, access devices
VG1 g1 0 pulse(0 {strike==1 ? vdd : 0} {tstrike} 20p 20p 1n 100n)
XSA_R15C0 d1 g1 s1 0 sg13_lv_nmos w=0.2u l=0.13u as={tiny} ad={tiny} ps=1n pd=1n
RD1 d1 bl0 {strike==1 ? 1 : 1e12}
RDS1 d1 xr15c0.q {strike==1 ? 1e12 : 1}
RS1 s1 xr15c0.q 1

VG2 g2 0 pulse(0 {strike==2 ? vdd : 0} {tstrike} 20p 20p 1n 100n)
XSAB_R15C0 d2 g2 s2 0 sg13_lv_nmos w=0.2u l=0.13u as={tiny} ad={tiny} ps=1n pd=1n
RD2 d2 blb0 {strike==2 ? 1 : 1e12}
RDS2 d2 xr15c0.qb {strike==2 ? 1e12 : 1}
RS2 s2 xr15c0.qb 1

VG3 g3 0 pulse(0 {strike==3 ? vdd : 0} {tstrike} 20p 20p 1n 100n)
XSA_R15C1 d3 g3 s3 0 sg13_lv_nmos w=0.2u l=0.13u as={tiny} ad={tiny} ps=1n pd=1n
RD3 d3 bl1 {strike==3 ? 1 : 1e12}
RDS3 d3 xr15c1.q {strike==3 ? 1e12 : 1}
RS3 s3 xr15c1.q 1

VG4 g4 0 pulse(0 {strike==4 ? vdd : 0} {tstrike} 20p 20p 1n 100n)
XSAB_R15C1 d4 g4 s4 0 sg13_lv_nmos w=0.2u l=0.13u as={tiny} ad={tiny} ps=1n pd=1n
RD4 d4 blb1 {strike==4 ? 1 : 1e12}
RDS4 d4 xr15c1.qb {strike==4 ? 1e12 : 1}
RS4 s4 xr15c1.qb 1

* row 0, access devices and pull-ups of the cells that the wordline holds in the read condition
VG5 g5 0 pulse(0 {strike==5 ? vdd : 0} {tstrike} 20p 20p 1n 100n)
XSA_R0C0 d5 g5 s5 0 sg13_lv_nmos w=0.2u l=0.13u as={tiny} ad={tiny} ps=1n pd=1n
RD5 d5 bl0 {strike==5 ? 1 : 1e12}
RDS5 d5 xr0c0.q {strike==5 ? 1e12 : 1}
RS5 s5 xr0c0.q 1

VG6 g6 0 pulse(0 {strike==6 ? vdd : 0} {tstrike} 20p 20p 1n 100n)
XSAB_R0C0 d6 g6 s6 0 sg13_lv_nmos w=0.2u l=0.13u as={tiny} ad={tiny} ps=1n pd=1n
RD6 d6 blb0 {strike==6 ? 1 : 1e12}
RDS6 d6 xr0c0.qb {strike==6 ? 1e12 : 1}
RS6 s6 xr0c0.qb 1

VG7 g7 0 pulse({vdd} {strike==7 ? 0 : vdd} {tstrike} 20p 20p 1n 100n)
XSP1_R0C0 d7 g7 s7 vdd sg13_lv_pmos w=0.15u l=0.3u as={tiny} ad={tiny} ps=1n pd=1n
RD7 d7 xr0c0.xp {strike==7 ? 1 : 1e12}
RDS7 d7 vdd {strike==7 ? 1e12 : 1}
RS7 s7 vdd 1

VG8 g8 0 pulse({vdd} {strike==8 ? 0 : vdd} {tstrike} 20p 20p 1n 100n)
XSP2_R0C0 d8 g8 s8 vdd sg13_lv_pmos w=0.15u l=0.3u as={tiny} ad={tiny} ps=1n pd=1n
RD8 d8 xr0c0.q {strike==8 ? 1 : 1e12}
RDS8 d8 xr0c0.xp {strike==8 ? 1e12 : 1}
RS8 s8 xr0c0.xp 1

VG9 g9 0 pulse({vdd} {strike==9 ? 0 : vdd} {tstrike} 20p 20p 1n 100n)
XSP1B_R0C0 d9 g9 s9 vdd sg13_lv_pmos w=0.15u l=0.3u as={tiny} ad={tiny} ps=1n pd=1n
RD9 d9 xr0c0.xpb {strike==9 ? 1 : 1e12}
RDS9 d9 vdd {strike==9 ? 1e12 : 1}
RS9 s9 vdd 1

VG10 g10 0 pulse({vdd} {strike==10 ? 0 : vdd} {tstrike} 20p 20p 1n 100n)
XSP2B_R0C0 d10 g10 s10 vdd sg13_lv_pmos w=0.15u l=0.3u as={tiny} ad={tiny} ps=1n pd=1n
RD10 d10 xr0c0.qb {strike==10 ? 1 : 1e12}
RDS10 d10 xr0c0.xpb {strike==10 ? 1e12 : 1}
RS10 s10 xr0c0.xpb 1

VG11 g11 0 pulse(0 {strike==11 ? vdd : 0} {tstrike} 20p 20p 1n 100n)
XSA_R0C1 d11 g11 s11 0 sg13_lv_nmos w=0.2u l=0.13u as={tiny} ad={tiny} ps=1n pd=1n
RD11 d11 bl1 {strike==11 ? 1 : 1e12}
RDS11 d11 xr0c1.q {strike==11 ? 1e12 : 1}
RS11 s11 xr0c1.q 1

VG12 g12 0 pulse(0 {strike==12 ? vdd : 0} {tstrike} 20p 20p 1n 100n)
XSAB_R0C1 d12 g12 s12 0 sg13_lv_nmos w=0.2u l=0.13u as={tiny} ad={tiny} ps=1n pd=1n
RD12 d12 blb1 {strike==12 ? 1 : 1e12}
RDS12 d12 xr0c1.qb {strike==12 ? 1e12 : 1}
RS12 s12 xr0c1.qb 1

VG13 g13 0 pulse({vdd} {strike==13 ? 0 : vdd} {tstrike} 20p 20p 1n 100n)
XSP1_R0C1 d13 g13 s13 vdd sg13_lv_pmos w=0.15u l=0.3u as={tiny} ad={tiny} ps=1n pd=1n
RD13 d13 xr0c1.xp {strike==13 ? 1 : 1e12}
RDS13 d13 vdd {strike==13 ? 1e12 : 1}
RS13 s13 vdd 1

VG14 g14 0 pulse({vdd} {strike==14 ? 0 : vdd} {tstrike} 20p 20p 1n 100n)
XSP2_R0C1 d14 g14 s14 vdd sg13_lv_pmos w=0.15u l=0.3u as={tiny} ad={tiny} ps=1n pd=1n
RD14 d14 xr0c1.q {strike==14 ? 1 : 1e12}
RDS14 d14 xr0c1.xp {strike==14 ? 1e12 : 1}
RS14 s14 xr0c1.xp 1

VG15 g15 0 pulse({vdd} {strike==15 ? 0 : vdd} {tstrike} 20p 20p 1n 100n)
XSP1B_R0C1 d15 g15 s15 vdd sg13_lv_pmos w=0.15u l=0.3u as={tiny} ad={tiny} ps=1n pd=1n
RD15 d15 xr0c1.xpb {strike==15 ? 1 : 1e12}
RDS15 d15 vdd {strike==15 ? 1e12 : 1}
RS15 s15 vdd 1

VG16 g16 0 pulse({vdd} {strike==16 ? 0 : vdd} {tstrike} 20p 20p 1n 100n)
XSP2B_R0C1 d16 g16 s16 vdd sg13_lv_pmos w=0.15u l=0.3u as={tiny} ad={tiny} ps=1n pd=1n
RD16 d16 xr0c1.qb {strike==16 ? 1 : 1e12}
RDS16 d16 xr0c1.xpb {strike==16 ? 1e12 : 1}
RS16 s16 xr0c1.xpb 1

* row 0, column 4: the closed group's access device beside the 0
VG17 g17 0 pulse(0 {strike==17 ? vdd : 0} {tstrike} 20p 20p 1n 100n)
XSA_R0C4 d17 g17 s17 0 sg13_lv_nmos w=0.2u l=0.13u as={tiny} ad={tiny} ps=1n pd=1n
RD17 d17 bl4 {strike==17 ? 1 : 1e12}
RDS17 d17 xr0c4.q {strike==17 ? 1e12 : 1}
RS17 s17 xr0c4.q 1

* row 15's local gate in the open group: its pull-up
VG18 g18 0 pulse({vdd} {strike==18 ? 0 : vdd} {tstrike} 20p 20p 1n 100n)
XSMP_L15G0 d18 g18 s18 vdd sg13_lv_pmos w=0.6u l=0.13u as={tiny} ad={tiny} ps=1n pd=1n
RD18 d18 lwl15g0 {strike==18 ? 1 : 1e12}
RDS18 d18 gwl15 {strike==18 ? 1e12 : 1}
RS18 s18 gwl15 1

* FLIP LEVEL
* A lone cell storing 1 on q with its access twin held on, while its bitline falls from vdd to 0 in
* 800 ns with the macro idle. The bitline level at which qb overtakes q is the level below which a
* struck access device, held on, writes the cell. The flip lags the ramp: 80 ns read 30 mV low at tt
* and ss, 8 us within 6 mV of 800 ns.
XFLIP fbl fblb 0 vdd 0 bitcell
XSA_FLIP fbl vdd xflip.q 0 sg13_lv_nmos w=0.2u l=0.13u as={tiny} ad={tiny} ps=1n pd=1n
Vfbl fbl 0 pwl(0 {vdd} 1n {vdd} 801n {vdd*(1-flipramp)})
Vfblb fblb 0 {vdd}

* START STATE
* The struck cell of row 15 stores state and every other cell the opposite, and the data written is
* the opposite too. The accessed cell of the struck column then pulls low the bitline beside the
* struck cell's 1, or holds high the one beside its 0, and no other cell holds the low bitline up by
* leakage. The struck cells' middle nodes start at their worst levels, PMOS at vdd and NMOS at 0, in
* row 15 and in the accessed cells of columns 0, 1 and 4.
.ic v(xr15c0.q)={vdd*s0} v(xr15c0.qb)={vdd*(1-s0)}
+ v(xr15c0.xp)={vdd} v(xr15c0.xn)=0 v(xr15c0.xpb)={vdd} v(xr15c0.xnb)=0
.ic v(xr15c1.q)={vdd*s1} v(xr15c1.qb)={vdd*(1-s1)}
+ v(xr15c1.xp)={vdd} v(xr15c1.xn)=0 v(xr15c1.xpb)={vdd} v(xr15c1.xnb)=0
.ic v(xr0c0.xp)={vdd} v(xr0c0.xn)=0 v(xr0c0.xpb)={vdd} v(xr0c0.xnb)=0
.ic v(xr0c1.xp)={vdd} v(xr0c1.xn)=0 v(xr0c1.xpb)={vdd} v(xr0c1.xnb)=0
.ic v(xr0c4.xp)={vdd} v(xr0c4.xn)=0 v(xr0c4.xpb)={vdd} v(xr0c4.xnb)=0
.ic v(xr0c0.q)={vdd*other} v(xr0c0.qb)={vdd*state} v(xr1c0.q)={vdd*other} v(xr1c0.qb)={vdd*state}
.ic v(xr2c0.q)={vdd*other} v(xr2c0.qb)={vdd*state} v(xr3c0.q)={vdd*other} v(xr3c0.qb)={vdd*state}
.ic v(xr4c0.q)={vdd*other} v(xr4c0.qb)={vdd*state} v(xr5c0.q)={vdd*other} v(xr5c0.qb)={vdd*state}
.ic v(xr6c0.q)={vdd*other} v(xr6c0.qb)={vdd*state} v(xr7c0.q)={vdd*other} v(xr7c0.qb)={vdd*state}
.ic v(xr8c0.q)={vdd*other} v(xr8c0.qb)={vdd*state} v(xr9c0.q)={vdd*other} v(xr9c0.qb)={vdd*state}
.ic v(xr10c0.q)={vdd*other} v(xr10c0.qb)={vdd*state} v(xr11c0.q)={vdd*other} v(xr11c0.qb)={vdd*state}
.ic v(xr12c0.q)={vdd*other} v(xr12c0.qb)={vdd*state} v(xr13c0.q)={vdd*other} v(xr13c0.qb)={vdd*state}
.ic v(xr14c0.q)={vdd*other} v(xr14c0.qb)={vdd*state} v(xr0c1.q)={vdd*other} v(xr0c1.qb)={vdd*state}
.ic v(xr1c1.q)={vdd*other} v(xr1c1.qb)={vdd*state} v(xr2c1.q)={vdd*other} v(xr2c1.qb)={vdd*state}
.ic v(xr3c1.q)={vdd*other} v(xr3c1.qb)={vdd*state} v(xr4c1.q)={vdd*other} v(xr4c1.qb)={vdd*state}
.ic v(xr5c1.q)={vdd*other} v(xr5c1.qb)={vdd*state} v(xr6c1.q)={vdd*other} v(xr6c1.qb)={vdd*state}
.ic v(xr7c1.q)={vdd*other} v(xr7c1.qb)={vdd*state} v(xr8c1.q)={vdd*other} v(xr8c1.qb)={vdd*state}
.ic v(xr9c1.q)={vdd*other} v(xr9c1.qb)={vdd*state} v(xr10c1.q)={vdd*other} v(xr10c1.qb)={vdd*state}
.ic v(xr11c1.q)={vdd*other} v(xr11c1.qb)={vdd*state} v(xr12c1.q)={vdd*other} v(xr12c1.qb)={vdd*state}
.ic v(xr13c1.q)={vdd*other} v(xr13c1.qb)={vdd*state} v(xr14c1.q)={vdd*other} v(xr14c1.qb)={vdd*state}
.ic v(xr0c2.q)={vdd*other} v(xr0c2.qb)={vdd*state} v(xr0c3.q)={vdd*other} v(xr0c3.qb)={vdd*state}
.ic v(xr0c4.q)={vdd*other} v(xr0c4.qb)={vdd*state} v(xr0c5.q)={vdd*other} v(xr0c5.qb)={vdd*state}
.ic v(xr0c6.q)={vdd*other} v(xr0c6.qb)={vdd*state} v(xr0c7.q)={vdd*other} v(xr0c7.qb)={vdd*state}
.ic v(xflip.q)={vdd} v(xflip.qb)=0 v(xflip.xp)={vdd} v(xflip.xn)=0 v(xflip.xpb)={vdd} v(xflip.xnb)=0
.ic v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd} v(dl)={vdd} v(dlb)={vdd}
.ic v(xsense.dout_int)=0 v(xsense.dout_b)={vdd} v(xsense.outl)={vdd} v(xsense.outr)={vdd}
.ic v(xctrl.xfp.net5)=0 v(xctrl.xfp.net1)={vdd} v(xctrl.pulse)=0

.csparam vh={vdd}
.save v(lwl0g0) v(bl0) v(blb0) v(bl1) v(blb1) v(fbl) v(xflip.q) v(xflip.qb)
.save v(xr15c0.q) v(xr15c0.qb) v(xr15c1.q) v(xr15c1.qb) v(xr0c0.q) v(xr0c0.qb) v(xr0c1.q) v(xr0c1.qb)
.save v(xr0c4.q) v(xr0c4.qb)
.option reltol=1e-3 klu

.control
let vh = $&vh
let held = 0*vector(9)
let window = 0*vector(8)
let lowest = vh*(1 + 0*vector(4))
let tstart = 0*vector(2)
let tword = 0
let vflip = 0

* FLIP LEVEL
alterparam clocked = 0
alterparam flipramp = 1
reset
* A 4 ns step limit stopped at the flip with a timestep too small (tt, divided wordline); 1 ns does not.
tran 1n 802n uic
rusage time
let flipped = v(xflip.qb) gt v(xflip.q)
let vflip = (vecmax(v(fbl)*flipped) + vecmin(v(fbl) + vh*flipped))/2
destroy all
alterparam clocked = 1
alterparam flipramp = 0

foreach acc 0 1
  foreach st 1 0

    * NO-STRIKE RUN
    alterparam access = $acc
    alterparam state = $st
    alterparam strike = 0
    alterparam col = -1
    reset
    tran 100p 12n uic
    rusage time

    * Crossings are interpolated within each step, from 3 ns on.
    let n = length(time)
    let late = time gt 3e-9
    let t0 = time[0,n-2]
    let dt = time[1,n-1] - t0
    let inside = late[0,n-2]
    let lead = v(lwl0g0)[0,n-2]
    let trail = v(lwl0g0)[1,n-1]
    let up = (lead lt vh/2)*(trail ge vh/2)*inside
    let twl = vecmin(t0 + up*dt*(vh/2 - lead)/(abs(trail - lead) + 1e-9) + (1 - up))
    let tword = twl

    * Exposure of each column's low bitline (BL with state 1, BLB with state 0): its lowest level and
    * the time it spends below vdd/2 and below the flip level. A strike on a cell in another row starts
    * where that bitline falls through the flip level, so the 1 ns strike overlaps as much of the time
    * below it as it can; a bitline that stays above the flip level is struck across its lowest point,
    * from 0.5 ns before it.
    foreach c 0 1
      if $st = 1
        if $c = 0
          let exposed = v(bl0)
        else
          let exposed = v(bl1)
        end
      else
        if $c = 0
          let exposed = v(blb0)
        else
          let exposed = v(blb1)
        end
      end
      let slot = 2*$acc + $c
      let least = vecmin(exposed + 10*(1 - late))
      if least lt lowest[slot]
        let lowest[slot] = least
      end

      let lead = exposed[0,n-2]
      let trail = exposed[1,n-1]
      let mid = (lead + trail)/2
      let spread = abs(trail - lead)/2 + 1e-9
      foreach level 0 1
        if $level = 0
          let fraction = (vh/2 - mid + spread)/(2*spread)
        else
          let fraction = (vflip - mid + spread)/(2*spread)
        end
        let fraction = fraction*(fraction gt 0)*(fraction lt 1) + (fraction ge 1)
        let below = 1e9*mean(dt*fraction*inside)*(n - 1)
        let slot = 4*$acc + 2*$c + $level
        if below gt window[slot]
          let window[slot] = below
        end
      end

      let down = (lead gt vflip)*(trail le vflip)*inside
      let tfall = vecmin(t0 + down*dt*(lead - vflip)/(abs(trail - lead) + 1e-9) + (1 - down))
      if tfall gt 1
        let bottom = (exposed + 10*(1 - late)) le least
        let tstart[$c] = vecmin(time + (1 - bottom)) - 0.5e-9
        set how = "across the lowest point"
      else
        let tstart[$c] = tfall
        set how = "at the flip level"
      end
      let delay = 1e9*(tstart[$c] - twl)
      echo "access $acc state $st column $c: strike $&delay ns after the wordline's rise, $how"
    end
    destroy all

    * STRIKE CASES, ANOTHER ROW
    * Either access device of the row 15 cell in columns 0 and 1.
    foreach c 0 1
      foreach side 0 1
        let struck = 1 + 2*$c + $side
        let ts = tstart[$c]
        alterparam strike = $&struck
        alterparam col = $c
        alterparam tstrike = $&ts
        reset
        tran 100p 12n uic
        rusage time

        if $c = 0
          let dq = v(xr15c0.q)
          let dqb = v(xr15c0.qb)
        else
          let dq = v(xr15c1.q)
          let dqb = v(xr15c1.qb)
        end
        if $st = 1
          let high = dq
          let low = dqb
        else
          let high = dqb
          let low = dq
        end
        let late = time gt 3e-9
        let exc = 1000*(vh - vecmin(high + 10*(1 - late)))
        let rise = 1000*vecmax(low*late)
        if rise gt exc
          let exc = rise
        end

        if $c = 1
          let g = $acc
        else
          let g = 3 - $acc
        end
        let last = length(time) - 1
        if high[last] - low[last] gt vh/2
          let held[g] = held[g] + 1
        end
        if g = 0
          set group = read_held
        end
        if g = 1
          set group = write_held
        end
        if g = 2
          set group = write_column
        end
        if g = 3
          set group = read_column
        end
        if $side = 0
          set device = xa
        else
          set device = xab
        end
        echo "exc_{$group}_{$device}_s{$st}_mv = $&exc"
        destroy all
      end
    end

    * STRIKE CASES, READ CONDITION
    * The accessed cells of row 0 that the open wordline holds in the read condition: the read cell in a
    * read, and the cell of column 1 in reads and writes. Each is struck from the wordline's rise, where
    * its bitline is highest and pushes hardest on the stored 0, on the access device beside the 0 and on
    * both pull-up devices of the 0 side. Row 0 stores the opposite of state, so the 0 is on q with
    * state 1 and on qb with state 0.
    foreach c 0 1
      let wanted = 1 - $acc*(1 - $c)
      if wanted gt 0
        foreach dev 0 1 2
          if $st = 1
            if $dev = 0
              let offset = 0
              set device = xa
            end
            if $dev = 1
              let offset = 2
              set device = xp1
            end
            if $dev = 2
              let offset = 3
              set device = xp2
            end
          else
            if $dev = 0
              let offset = 1
              set device = xab
            end
            if $dev = 1
              let offset = 4
              set device = xp1b
            end
            if $dev = 2
              let offset = 5
              set device = xp2b
            end
          end
          let struck = 5 + 6*$c + offset
          let ts = tword
          alterparam strike = $&struck
          alterparam col = -1
          alterparam tstrike = $&ts
          reset
          tran 100p 12n uic
          rusage time

          if $c = 0
            let dq = v(xr0c0.q)
            let dqb = v(xr0c0.qb)
          else
            let dq = v(xr0c1.q)
            let dqb = v(xr0c1.qb)
          end
          if $st = 1
            let high = dqb
            let low = dq
          else
            let high = dq
            let low = dqb
          end
          let late = time gt 3e-9
          let exc = 1000*(vh - vecmin(high + 10*(1 - late)))
          let rise = 1000*vecmax(low*late)
          if rise gt exc
            let exc = rise
          end

          if $c = 0
            let g = 4
            set group = read_cell
          else
            let g = 5 + $acc
            if $acc = 0
              set group = read_held_cell
            else
              set group = write_held_cell
            end
          end
          let last = length(time) - 1
          if high[last] - low[last] gt vh/2
            let held[g] = held[g] + 1
          end
          echo "exc_{$group}_{$device}_s{$st}_mv = $&exc"
          destroy all
        end
      end
    end

    * STRIKE CASES, CLOSED GROUP AND LOCAL GATE
    * One write, state 1. The cell of row 0 in the closed group 1 stores 0 on q beside its precharged
    * bitline, with its local gate's pull-up source high, and is struck on the access device beside the
    * 0 from the wordline's rise, when the global wordline couples into its local wordline. Row 15's local
    * pull-up in the open group is struck where the written column's low bitline falls through the flip
    * level: its source is row 15's global wordline, at 0 V, so it can't open the row whose cell in the
    * written column stores 1 beside that bitline.
    if $acc = 1
      if $st = 1
        foreach case 7 8
          if $case = 7
            let struck = 17
            let ts = tword
            set group = closed
            set device = xa
          else
            let struck = 18
            let ts = tstart[0]
            set group = local_gate
            set device = xmp
          end
          alterparam strike = $&struck
          let colv = $case - 8
          alterparam col = $&colv
          alterparam tstrike = $&ts
          reset
          tran 100p 12n uic
          rusage time

          if $case = 7
            let high = v(xr0c4.qb)
            let low = v(xr0c4.q)
          else
            let high = v(xr15c0.q)
            let low = v(xr15c0.qb)
          end
          let late = time gt 3e-9
          let exc = 1000*(vh - vecmin(high + 10*(1 - late)))
          let rise = 1000*vecmax(low*late)
          if rise gt exc
            let exc = rise
          end
          let last = length(time) - 1
          if high[last] - low[last] gt vh/2
            let held[$case] = held[$case] + 1
          end
          echo "exc_{$group}_{$device}_s{$st}_mv = $&exc"
          destroy all
        end
      end
    end
  end
end

* FIGURES
let figure = held[0]
echo "held_read_held = $&figure"
let figure = held[1]
echo "held_write_held = $&figure"
let figure = held[2]
echo "held_write_column = $&figure"
let figure = held[3]
echo "held_read_column = $&figure"
let figure = held[4]
echo "held_read_cell = $&figure"
let figure = held[5]
echo "held_read_held_cell = $&figure"
let figure = held[6]
echo "held_write_held_cell = $&figure"
let figure = held[7]
echo "held_closed = $&figure"
let figure = held[8]
echo "held_local_gate = $&figure"
let figure = 1000*vflip
echo "v_flip_mv = $&figure"
let figure = 100*lowest[1]/vh
echo "bl_held_min_read_pct = $&figure"
let figure = 100*lowest[3]/vh
echo "bl_held_min_write_pct = $&figure"
let figure = 1000*lowest[0]
echo "bl_column_min_read_mv = $&figure"
let figure = 1000*(lowest[0] - vflip)
echo "read_column_margin_mv = $&figure"
let figure = window[4]
echo "window_write_column_ns = $&figure"
let figure = window[5]
echo "window_write_column_flip_ns = $&figure"
let figure = window[0]
echo "window_read_column_ns = $&figure"
let figure = window[1]
echo "window_read_column_flip_ns = $&figure"
shell cat /proc/$$/stat
.endc

.end
