array standby current: wordlines and group selects idle, bitlines at vdd, checkerboard

XARRAY bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ gwl0 gwl1 gwl2 gwl3 gwl4 gwl5 gwl6 gwl7 gwl8 gwl9 gwl10 gwl11 gwl12 gwl13 gwl14 gwl15 gwlb0 gwlb1 gwlb2 gwlb3 gwlb4 gwlb5 gwlb6 gwlb7 gwlb8 gwlb9 gwlb10 gwlb11 gwlb12 gwlb13 gwlb14 gwlb15
+ gsb0 gsb1 gsb2 gsb3 vdd 0 array16

* SUPPLIES
* Every driven port has a source of its own so that its current is counted.
VDD vdd 0 {vdd}
VBL0 bl0 0 {vdd}
VBL1 bl1 0 {vdd}
VBL2 bl2 0 {vdd}
VBL3 bl3 0 {vdd}
VBL4 bl4 0 {vdd}
VBL5 bl5 0 {vdd}
VBL6 bl6 0 {vdd}
VBL7 bl7 0 {vdd}
VBL8 bl8 0 {vdd}
VBL9 bl9 0 {vdd}
VBL10 bl10 0 {vdd}
VBL11 bl11 0 {vdd}
VBL12 bl12 0 {vdd}
VBL13 bl13 0 {vdd}
VBL14 bl14 0 {vdd}
VBL15 bl15 0 {vdd}
VBLB0 blb0 0 {vdd}
VBLB1 blb1 0 {vdd}
VBLB2 blb2 0 {vdd}
VBLB3 blb3 0 {vdd}
VBLB4 blb4 0 {vdd}
VBLB5 blb5 0 {vdd}
VBLB6 blb6 0 {vdd}
VBLB7 blb7 0 {vdd}
VBLB8 blb8 0 {vdd}
VBLB9 blb9 0 {vdd}
VBLB10 blb10 0 {vdd}
VBLB11 blb11 0 {vdd}
VBLB12 blb12 0 {vdd}
VBLB13 blb13 0 {vdd}
VBLB14 blb14 0 {vdd}
VBLB15 blb15 0 {vdd}

* ON PULL-DOWN GATE CURRENT
* A kit device of a pull-down's size on a source of its own, biased as the on
* device next to VSS (gate at vdd, drain and source at 0). The array's own
* devices can't be probed once it is extracted, which renames them.
VGPD gpd 0 {vdd}
XGPD 0 gpd 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=2

* WORDLINES AND GROUP SELECTS
* Idle: global wordlines at 0 V, their complements and the group selects' complements at vdd.
VGWL0 gwl0 0 0
VGWL1 gwl1 0 0
VGWL2 gwl2 0 0
VGWL3 gwl3 0 0
VGWL4 gwl4 0 0
VGWL5 gwl5 0 0
VGWL6 gwl6 0 0
VGWL7 gwl7 0 0
VGWL8 gwl8 0 0
VGWL9 gwl9 0 0
VGWL10 gwl10 0 0
VGWL11 gwl11 0 0
VGWL12 gwl12 0 0
VGWL13 gwl13 0 0
VGWL14 gwl14 0 0
VGWL15 gwl15 0 0
VGWLB0 gwlb0 0 {vdd}
VGWLB1 gwlb1 0 {vdd}
VGWLB2 gwlb2 0 {vdd}
VGWLB3 gwlb3 0 {vdd}
VGWLB4 gwlb4 0 {vdd}
VGWLB5 gwlb5 0 {vdd}
VGWLB6 gwlb6 0 {vdd}
VGWLB7 gwlb7 0 {vdd}
VGWLB8 gwlb8 0 {vdd}
VGWLB9 gwlb9 0 {vdd}
VGWLB10 gwlb10 0 {vdd}
VGWLB11 gwlb11 0 {vdd}
VGWLB12 gwlb12 0 {vdd}
VGWLB13 gwlb13 0 {vdd}
VGWLB14 gwlb14 0 {vdd}
VGWLB15 gwlb15 0 {vdd}
VGSB0 gsb0 0 {vdd}
VGSB1 gsb1 0 {vdd}
VGSB2 gsb2 0 {vdd}
VGSB3 gsb3 0 {vdd}

* CHECKERBOARD
* Cell (r, c) stores 1 when r + c is even. The operating point is solved with
* these held, so the middle nodes start at their own leakage levels.
.ic v(xarray.xr0c0.q)={vdd} v(xarray.xr0c0.qb)=0 v(xarray.xr0c1.q)=0 v(xarray.xr0c1.qb)={vdd}
+ v(xarray.xr0c2.q)={vdd} v(xarray.xr0c2.qb)=0 v(xarray.xr0c3.q)=0 v(xarray.xr0c3.qb)={vdd}
+ v(xarray.xr0c4.q)={vdd} v(xarray.xr0c4.qb)=0 v(xarray.xr0c5.q)=0 v(xarray.xr0c5.qb)={vdd}
+ v(xarray.xr0c6.q)={vdd} v(xarray.xr0c6.qb)=0 v(xarray.xr0c7.q)=0 v(xarray.xr0c7.qb)={vdd}
+ v(xarray.xr0c8.q)={vdd} v(xarray.xr0c8.qb)=0 v(xarray.xr0c9.q)=0 v(xarray.xr0c9.qb)={vdd}
+ v(xarray.xr0c10.q)={vdd} v(xarray.xr0c10.qb)=0 v(xarray.xr0c11.q)=0 v(xarray.xr0c11.qb)={vdd}
+ v(xarray.xr0c12.q)={vdd} v(xarray.xr0c12.qb)=0 v(xarray.xr0c13.q)=0 v(xarray.xr0c13.qb)={vdd}
+ v(xarray.xr0c14.q)={vdd} v(xarray.xr0c14.qb)=0 v(xarray.xr0c15.q)=0 v(xarray.xr0c15.qb)={vdd}
.ic v(xarray.xr1c0.q)=0 v(xarray.xr1c0.qb)={vdd} v(xarray.xr1c1.q)={vdd} v(xarray.xr1c1.qb)=0
+ v(xarray.xr1c2.q)=0 v(xarray.xr1c2.qb)={vdd} v(xarray.xr1c3.q)={vdd} v(xarray.xr1c3.qb)=0
+ v(xarray.xr1c4.q)=0 v(xarray.xr1c4.qb)={vdd} v(xarray.xr1c5.q)={vdd} v(xarray.xr1c5.qb)=0
+ v(xarray.xr1c6.q)=0 v(xarray.xr1c6.qb)={vdd} v(xarray.xr1c7.q)={vdd} v(xarray.xr1c7.qb)=0
+ v(xarray.xr1c8.q)=0 v(xarray.xr1c8.qb)={vdd} v(xarray.xr1c9.q)={vdd} v(xarray.xr1c9.qb)=0
+ v(xarray.xr1c10.q)=0 v(xarray.xr1c10.qb)={vdd} v(xarray.xr1c11.q)={vdd} v(xarray.xr1c11.qb)=0
+ v(xarray.xr1c12.q)=0 v(xarray.xr1c12.qb)={vdd} v(xarray.xr1c13.q)={vdd} v(xarray.xr1c13.qb)=0
+ v(xarray.xr1c14.q)=0 v(xarray.xr1c14.qb)={vdd} v(xarray.xr1c15.q)={vdd} v(xarray.xr1c15.qb)=0
.ic v(xarray.xr2c0.q)={vdd} v(xarray.xr2c0.qb)=0 v(xarray.xr2c1.q)=0 v(xarray.xr2c1.qb)={vdd}
+ v(xarray.xr2c2.q)={vdd} v(xarray.xr2c2.qb)=0 v(xarray.xr2c3.q)=0 v(xarray.xr2c3.qb)={vdd}
+ v(xarray.xr2c4.q)={vdd} v(xarray.xr2c4.qb)=0 v(xarray.xr2c5.q)=0 v(xarray.xr2c5.qb)={vdd}
+ v(xarray.xr2c6.q)={vdd} v(xarray.xr2c6.qb)=0 v(xarray.xr2c7.q)=0 v(xarray.xr2c7.qb)={vdd}
+ v(xarray.xr2c8.q)={vdd} v(xarray.xr2c8.qb)=0 v(xarray.xr2c9.q)=0 v(xarray.xr2c9.qb)={vdd}
+ v(xarray.xr2c10.q)={vdd} v(xarray.xr2c10.qb)=0 v(xarray.xr2c11.q)=0 v(xarray.xr2c11.qb)={vdd}
+ v(xarray.xr2c12.q)={vdd} v(xarray.xr2c12.qb)=0 v(xarray.xr2c13.q)=0 v(xarray.xr2c13.qb)={vdd}
+ v(xarray.xr2c14.q)={vdd} v(xarray.xr2c14.qb)=0 v(xarray.xr2c15.q)=0 v(xarray.xr2c15.qb)={vdd}
.ic v(xarray.xr3c0.q)=0 v(xarray.xr3c0.qb)={vdd} v(xarray.xr3c1.q)={vdd} v(xarray.xr3c1.qb)=0
+ v(xarray.xr3c2.q)=0 v(xarray.xr3c2.qb)={vdd} v(xarray.xr3c3.q)={vdd} v(xarray.xr3c3.qb)=0
+ v(xarray.xr3c4.q)=0 v(xarray.xr3c4.qb)={vdd} v(xarray.xr3c5.q)={vdd} v(xarray.xr3c5.qb)=0
+ v(xarray.xr3c6.q)=0 v(xarray.xr3c6.qb)={vdd} v(xarray.xr3c7.q)={vdd} v(xarray.xr3c7.qb)=0
+ v(xarray.xr3c8.q)=0 v(xarray.xr3c8.qb)={vdd} v(xarray.xr3c9.q)={vdd} v(xarray.xr3c9.qb)=0
+ v(xarray.xr3c10.q)=0 v(xarray.xr3c10.qb)={vdd} v(xarray.xr3c11.q)={vdd} v(xarray.xr3c11.qb)=0
+ v(xarray.xr3c12.q)=0 v(xarray.xr3c12.qb)={vdd} v(xarray.xr3c13.q)={vdd} v(xarray.xr3c13.qb)=0
+ v(xarray.xr3c14.q)=0 v(xarray.xr3c14.qb)={vdd} v(xarray.xr3c15.q)={vdd} v(xarray.xr3c15.qb)=0
.ic v(xarray.xr4c0.q)={vdd} v(xarray.xr4c0.qb)=0 v(xarray.xr4c1.q)=0 v(xarray.xr4c1.qb)={vdd}
+ v(xarray.xr4c2.q)={vdd} v(xarray.xr4c2.qb)=0 v(xarray.xr4c3.q)=0 v(xarray.xr4c3.qb)={vdd}
+ v(xarray.xr4c4.q)={vdd} v(xarray.xr4c4.qb)=0 v(xarray.xr4c5.q)=0 v(xarray.xr4c5.qb)={vdd}
+ v(xarray.xr4c6.q)={vdd} v(xarray.xr4c6.qb)=0 v(xarray.xr4c7.q)=0 v(xarray.xr4c7.qb)={vdd}
+ v(xarray.xr4c8.q)={vdd} v(xarray.xr4c8.qb)=0 v(xarray.xr4c9.q)=0 v(xarray.xr4c9.qb)={vdd}
+ v(xarray.xr4c10.q)={vdd} v(xarray.xr4c10.qb)=0 v(xarray.xr4c11.q)=0 v(xarray.xr4c11.qb)={vdd}
+ v(xarray.xr4c12.q)={vdd} v(xarray.xr4c12.qb)=0 v(xarray.xr4c13.q)=0 v(xarray.xr4c13.qb)={vdd}
+ v(xarray.xr4c14.q)={vdd} v(xarray.xr4c14.qb)=0 v(xarray.xr4c15.q)=0 v(xarray.xr4c15.qb)={vdd}
.ic v(xarray.xr5c0.q)=0 v(xarray.xr5c0.qb)={vdd} v(xarray.xr5c1.q)={vdd} v(xarray.xr5c1.qb)=0
+ v(xarray.xr5c2.q)=0 v(xarray.xr5c2.qb)={vdd} v(xarray.xr5c3.q)={vdd} v(xarray.xr5c3.qb)=0
+ v(xarray.xr5c4.q)=0 v(xarray.xr5c4.qb)={vdd} v(xarray.xr5c5.q)={vdd} v(xarray.xr5c5.qb)=0
+ v(xarray.xr5c6.q)=0 v(xarray.xr5c6.qb)={vdd} v(xarray.xr5c7.q)={vdd} v(xarray.xr5c7.qb)=0
+ v(xarray.xr5c8.q)=0 v(xarray.xr5c8.qb)={vdd} v(xarray.xr5c9.q)={vdd} v(xarray.xr5c9.qb)=0
+ v(xarray.xr5c10.q)=0 v(xarray.xr5c10.qb)={vdd} v(xarray.xr5c11.q)={vdd} v(xarray.xr5c11.qb)=0
+ v(xarray.xr5c12.q)=0 v(xarray.xr5c12.qb)={vdd} v(xarray.xr5c13.q)={vdd} v(xarray.xr5c13.qb)=0
+ v(xarray.xr5c14.q)=0 v(xarray.xr5c14.qb)={vdd} v(xarray.xr5c15.q)={vdd} v(xarray.xr5c15.qb)=0
.ic v(xarray.xr6c0.q)={vdd} v(xarray.xr6c0.qb)=0 v(xarray.xr6c1.q)=0 v(xarray.xr6c1.qb)={vdd}
+ v(xarray.xr6c2.q)={vdd} v(xarray.xr6c2.qb)=0 v(xarray.xr6c3.q)=0 v(xarray.xr6c3.qb)={vdd}
+ v(xarray.xr6c4.q)={vdd} v(xarray.xr6c4.qb)=0 v(xarray.xr6c5.q)=0 v(xarray.xr6c5.qb)={vdd}
+ v(xarray.xr6c6.q)={vdd} v(xarray.xr6c6.qb)=0 v(xarray.xr6c7.q)=0 v(xarray.xr6c7.qb)={vdd}
+ v(xarray.xr6c8.q)={vdd} v(xarray.xr6c8.qb)=0 v(xarray.xr6c9.q)=0 v(xarray.xr6c9.qb)={vdd}
+ v(xarray.xr6c10.q)={vdd} v(xarray.xr6c10.qb)=0 v(xarray.xr6c11.q)=0 v(xarray.xr6c11.qb)={vdd}
+ v(xarray.xr6c12.q)={vdd} v(xarray.xr6c12.qb)=0 v(xarray.xr6c13.q)=0 v(xarray.xr6c13.qb)={vdd}
+ v(xarray.xr6c14.q)={vdd} v(xarray.xr6c14.qb)=0 v(xarray.xr6c15.q)=0 v(xarray.xr6c15.qb)={vdd}
.ic v(xarray.xr7c0.q)=0 v(xarray.xr7c0.qb)={vdd} v(xarray.xr7c1.q)={vdd} v(xarray.xr7c1.qb)=0
+ v(xarray.xr7c2.q)=0 v(xarray.xr7c2.qb)={vdd} v(xarray.xr7c3.q)={vdd} v(xarray.xr7c3.qb)=0
+ v(xarray.xr7c4.q)=0 v(xarray.xr7c4.qb)={vdd} v(xarray.xr7c5.q)={vdd} v(xarray.xr7c5.qb)=0
+ v(xarray.xr7c6.q)=0 v(xarray.xr7c6.qb)={vdd} v(xarray.xr7c7.q)={vdd} v(xarray.xr7c7.qb)=0
+ v(xarray.xr7c8.q)=0 v(xarray.xr7c8.qb)={vdd} v(xarray.xr7c9.q)={vdd} v(xarray.xr7c9.qb)=0
+ v(xarray.xr7c10.q)=0 v(xarray.xr7c10.qb)={vdd} v(xarray.xr7c11.q)={vdd} v(xarray.xr7c11.qb)=0
+ v(xarray.xr7c12.q)=0 v(xarray.xr7c12.qb)={vdd} v(xarray.xr7c13.q)={vdd} v(xarray.xr7c13.qb)=0
+ v(xarray.xr7c14.q)=0 v(xarray.xr7c14.qb)={vdd} v(xarray.xr7c15.q)={vdd} v(xarray.xr7c15.qb)=0
.ic v(xarray.xr8c0.q)={vdd} v(xarray.xr8c0.qb)=0 v(xarray.xr8c1.q)=0 v(xarray.xr8c1.qb)={vdd}
+ v(xarray.xr8c2.q)={vdd} v(xarray.xr8c2.qb)=0 v(xarray.xr8c3.q)=0 v(xarray.xr8c3.qb)={vdd}
+ v(xarray.xr8c4.q)={vdd} v(xarray.xr8c4.qb)=0 v(xarray.xr8c5.q)=0 v(xarray.xr8c5.qb)={vdd}
+ v(xarray.xr8c6.q)={vdd} v(xarray.xr8c6.qb)=0 v(xarray.xr8c7.q)=0 v(xarray.xr8c7.qb)={vdd}
+ v(xarray.xr8c8.q)={vdd} v(xarray.xr8c8.qb)=0 v(xarray.xr8c9.q)=0 v(xarray.xr8c9.qb)={vdd}
+ v(xarray.xr8c10.q)={vdd} v(xarray.xr8c10.qb)=0 v(xarray.xr8c11.q)=0 v(xarray.xr8c11.qb)={vdd}
+ v(xarray.xr8c12.q)={vdd} v(xarray.xr8c12.qb)=0 v(xarray.xr8c13.q)=0 v(xarray.xr8c13.qb)={vdd}
+ v(xarray.xr8c14.q)={vdd} v(xarray.xr8c14.qb)=0 v(xarray.xr8c15.q)=0 v(xarray.xr8c15.qb)={vdd}
.ic v(xarray.xr9c0.q)=0 v(xarray.xr9c0.qb)={vdd} v(xarray.xr9c1.q)={vdd} v(xarray.xr9c1.qb)=0
+ v(xarray.xr9c2.q)=0 v(xarray.xr9c2.qb)={vdd} v(xarray.xr9c3.q)={vdd} v(xarray.xr9c3.qb)=0
+ v(xarray.xr9c4.q)=0 v(xarray.xr9c4.qb)={vdd} v(xarray.xr9c5.q)={vdd} v(xarray.xr9c5.qb)=0
+ v(xarray.xr9c6.q)=0 v(xarray.xr9c6.qb)={vdd} v(xarray.xr9c7.q)={vdd} v(xarray.xr9c7.qb)=0
+ v(xarray.xr9c8.q)=0 v(xarray.xr9c8.qb)={vdd} v(xarray.xr9c9.q)={vdd} v(xarray.xr9c9.qb)=0
+ v(xarray.xr9c10.q)=0 v(xarray.xr9c10.qb)={vdd} v(xarray.xr9c11.q)={vdd} v(xarray.xr9c11.qb)=0
+ v(xarray.xr9c12.q)=0 v(xarray.xr9c12.qb)={vdd} v(xarray.xr9c13.q)={vdd} v(xarray.xr9c13.qb)=0
+ v(xarray.xr9c14.q)=0 v(xarray.xr9c14.qb)={vdd} v(xarray.xr9c15.q)={vdd} v(xarray.xr9c15.qb)=0
.ic v(xarray.xr10c0.q)={vdd} v(xarray.xr10c0.qb)=0 v(xarray.xr10c1.q)=0 v(xarray.xr10c1.qb)={vdd}
+ v(xarray.xr10c2.q)={vdd} v(xarray.xr10c2.qb)=0 v(xarray.xr10c3.q)=0 v(xarray.xr10c3.qb)={vdd}
+ v(xarray.xr10c4.q)={vdd} v(xarray.xr10c4.qb)=0 v(xarray.xr10c5.q)=0 v(xarray.xr10c5.qb)={vdd}
+ v(xarray.xr10c6.q)={vdd} v(xarray.xr10c6.qb)=0 v(xarray.xr10c7.q)=0 v(xarray.xr10c7.qb)={vdd}
+ v(xarray.xr10c8.q)={vdd} v(xarray.xr10c8.qb)=0 v(xarray.xr10c9.q)=0 v(xarray.xr10c9.qb)={vdd}
+ v(xarray.xr10c10.q)={vdd} v(xarray.xr10c10.qb)=0 v(xarray.xr10c11.q)=0 v(xarray.xr10c11.qb)={vdd}
+ v(xarray.xr10c12.q)={vdd} v(xarray.xr10c12.qb)=0 v(xarray.xr10c13.q)=0 v(xarray.xr10c13.qb)={vdd}
+ v(xarray.xr10c14.q)={vdd} v(xarray.xr10c14.qb)=0 v(xarray.xr10c15.q)=0 v(xarray.xr10c15.qb)={vdd}
.ic v(xarray.xr11c0.q)=0 v(xarray.xr11c0.qb)={vdd} v(xarray.xr11c1.q)={vdd} v(xarray.xr11c1.qb)=0
+ v(xarray.xr11c2.q)=0 v(xarray.xr11c2.qb)={vdd} v(xarray.xr11c3.q)={vdd} v(xarray.xr11c3.qb)=0
+ v(xarray.xr11c4.q)=0 v(xarray.xr11c4.qb)={vdd} v(xarray.xr11c5.q)={vdd} v(xarray.xr11c5.qb)=0
+ v(xarray.xr11c6.q)=0 v(xarray.xr11c6.qb)={vdd} v(xarray.xr11c7.q)={vdd} v(xarray.xr11c7.qb)=0
+ v(xarray.xr11c8.q)=0 v(xarray.xr11c8.qb)={vdd} v(xarray.xr11c9.q)={vdd} v(xarray.xr11c9.qb)=0
+ v(xarray.xr11c10.q)=0 v(xarray.xr11c10.qb)={vdd} v(xarray.xr11c11.q)={vdd} v(xarray.xr11c11.qb)=0
+ v(xarray.xr11c12.q)=0 v(xarray.xr11c12.qb)={vdd} v(xarray.xr11c13.q)={vdd} v(xarray.xr11c13.qb)=0
+ v(xarray.xr11c14.q)=0 v(xarray.xr11c14.qb)={vdd} v(xarray.xr11c15.q)={vdd} v(xarray.xr11c15.qb)=0
.ic v(xarray.xr12c0.q)={vdd} v(xarray.xr12c0.qb)=0 v(xarray.xr12c1.q)=0 v(xarray.xr12c1.qb)={vdd}
+ v(xarray.xr12c2.q)={vdd} v(xarray.xr12c2.qb)=0 v(xarray.xr12c3.q)=0 v(xarray.xr12c3.qb)={vdd}
+ v(xarray.xr12c4.q)={vdd} v(xarray.xr12c4.qb)=0 v(xarray.xr12c5.q)=0 v(xarray.xr12c5.qb)={vdd}
+ v(xarray.xr12c6.q)={vdd} v(xarray.xr12c6.qb)=0 v(xarray.xr12c7.q)=0 v(xarray.xr12c7.qb)={vdd}
+ v(xarray.xr12c8.q)={vdd} v(xarray.xr12c8.qb)=0 v(xarray.xr12c9.q)=0 v(xarray.xr12c9.qb)={vdd}
+ v(xarray.xr12c10.q)={vdd} v(xarray.xr12c10.qb)=0 v(xarray.xr12c11.q)=0 v(xarray.xr12c11.qb)={vdd}
+ v(xarray.xr12c12.q)={vdd} v(xarray.xr12c12.qb)=0 v(xarray.xr12c13.q)=0 v(xarray.xr12c13.qb)={vdd}
+ v(xarray.xr12c14.q)={vdd} v(xarray.xr12c14.qb)=0 v(xarray.xr12c15.q)=0 v(xarray.xr12c15.qb)={vdd}
.ic v(xarray.xr13c0.q)=0 v(xarray.xr13c0.qb)={vdd} v(xarray.xr13c1.q)={vdd} v(xarray.xr13c1.qb)=0
+ v(xarray.xr13c2.q)=0 v(xarray.xr13c2.qb)={vdd} v(xarray.xr13c3.q)={vdd} v(xarray.xr13c3.qb)=0
+ v(xarray.xr13c4.q)=0 v(xarray.xr13c4.qb)={vdd} v(xarray.xr13c5.q)={vdd} v(xarray.xr13c5.qb)=0
+ v(xarray.xr13c6.q)=0 v(xarray.xr13c6.qb)={vdd} v(xarray.xr13c7.q)={vdd} v(xarray.xr13c7.qb)=0
+ v(xarray.xr13c8.q)=0 v(xarray.xr13c8.qb)={vdd} v(xarray.xr13c9.q)={vdd} v(xarray.xr13c9.qb)=0
+ v(xarray.xr13c10.q)=0 v(xarray.xr13c10.qb)={vdd} v(xarray.xr13c11.q)={vdd} v(xarray.xr13c11.qb)=0
+ v(xarray.xr13c12.q)=0 v(xarray.xr13c12.qb)={vdd} v(xarray.xr13c13.q)={vdd} v(xarray.xr13c13.qb)=0
+ v(xarray.xr13c14.q)=0 v(xarray.xr13c14.qb)={vdd} v(xarray.xr13c15.q)={vdd} v(xarray.xr13c15.qb)=0
.ic v(xarray.xr14c0.q)={vdd} v(xarray.xr14c0.qb)=0 v(xarray.xr14c1.q)=0 v(xarray.xr14c1.qb)={vdd}
+ v(xarray.xr14c2.q)={vdd} v(xarray.xr14c2.qb)=0 v(xarray.xr14c3.q)=0 v(xarray.xr14c3.qb)={vdd}
+ v(xarray.xr14c4.q)={vdd} v(xarray.xr14c4.qb)=0 v(xarray.xr14c5.q)=0 v(xarray.xr14c5.qb)={vdd}
+ v(xarray.xr14c6.q)={vdd} v(xarray.xr14c6.qb)=0 v(xarray.xr14c7.q)=0 v(xarray.xr14c7.qb)={vdd}
+ v(xarray.xr14c8.q)={vdd} v(xarray.xr14c8.qb)=0 v(xarray.xr14c9.q)=0 v(xarray.xr14c9.qb)={vdd}
+ v(xarray.xr14c10.q)={vdd} v(xarray.xr14c10.qb)=0 v(xarray.xr14c11.q)=0 v(xarray.xr14c11.qb)={vdd}
+ v(xarray.xr14c12.q)={vdd} v(xarray.xr14c12.qb)=0 v(xarray.xr14c13.q)=0 v(xarray.xr14c13.qb)={vdd}
+ v(xarray.xr14c14.q)={vdd} v(xarray.xr14c14.qb)=0 v(xarray.xr14c15.q)=0 v(xarray.xr14c15.qb)={vdd}
.ic v(xarray.xr15c0.q)=0 v(xarray.xr15c0.qb)={vdd} v(xarray.xr15c1.q)={vdd} v(xarray.xr15c1.qb)=0
+ v(xarray.xr15c2.q)=0 v(xarray.xr15c2.qb)={vdd} v(xarray.xr15c3.q)={vdd} v(xarray.xr15c3.qb)=0
+ v(xarray.xr15c4.q)=0 v(xarray.xr15c4.qb)={vdd} v(xarray.xr15c5.q)={vdd} v(xarray.xr15c5.qb)=0
+ v(xarray.xr15c6.q)=0 v(xarray.xr15c6.qb)={vdd} v(xarray.xr15c7.q)={vdd} v(xarray.xr15c7.qb)=0
+ v(xarray.xr15c8.q)=0 v(xarray.xr15c8.qb)={vdd} v(xarray.xr15c9.q)={vdd} v(xarray.xr15c9.qb)=0
+ v(xarray.xr15c10.q)=0 v(xarray.xr15c10.qb)={vdd} v(xarray.xr15c11.q)={vdd} v(xarray.xr15c11.qb)=0
+ v(xarray.xr15c12.q)=0 v(xarray.xr15c12.qb)={vdd} v(xarray.xr15c13.q)={vdd} v(xarray.xr15c13.qb)=0
+ v(xarray.xr15c14.q)=0 v(xarray.xr15c14.qb)={vdd} v(xarray.xr15c15.q)={vdd} v(xarray.xr15c15.qb)=0

.save i(vdd) i(vbl0) i(vbl1) i(vbl2) i(vbl3) i(vbl4) i(vbl5) i(vbl6) i(vbl7) i(vbl8) i(vbl9) i(vbl10) i(vbl11) i(vbl12) i(vbl13) i(vbl14) i(vbl15)
+ i(vblb0) i(vblb1) i(vblb2) i(vblb3) i(vblb4) i(vblb5) i(vblb6) i(vblb7) i(vblb8) i(vblb9) i(vblb10) i(vblb11) i(vblb12) i(vblb13) i(vblb14)
+ i(vblb15) i(vgwl0) i(vgwl1) i(vgwl2) i(vgwl3) i(vgwl4) i(vgwl5) i(vgwl6) i(vgwl7) i(vgwl8) i(vgwl9) i(vgwl10) i(vgwl11) i(vgwl12) i(vgwl13)
+ i(vgwl14) i(vgwl15) i(vgwlb0) i(vgwlb1) i(vgwlb2) i(vgwlb3) i(vgwlb4) i(vgwlb5) i(vgwlb6) i(vgwlb7) i(vgwlb8) i(vgwlb9) i(vgwlb10) i(vgwlb11)
+ i(vgwlb12) i(vgwlb13) i(vgwlb14) i(vgwlb15) i(vgsb0) i(vgsb1) i(vgsb2) i(vgsb3) i(vgpd)
* KLU: the extracted array's wire capacitors make the matrix the cost (25 s against 52 s at tt)
.option klu

.control
tran 1n 200n

* Array current, local gates' part and pull-down gate current, averaged over the last 100 ns
* A GWL source at 0 V sinks what the well and the GSB lines deliver. Its magnitude is added,
* which counts that part twice rather than hide it.
let igate_local = abs(i(vgwl0)) - i(vgwlb0)
let igate_local = igate_local + abs(i(vgwl1)) - i(vgwlb1)
let igate_local = igate_local + abs(i(vgwl2)) - i(vgwlb2)
let igate_local = igate_local + abs(i(vgwl3)) - i(vgwlb3)
let igate_local = igate_local + abs(i(vgwl4)) - i(vgwlb4)
let igate_local = igate_local + abs(i(vgwl5)) - i(vgwlb5)
let igate_local = igate_local + abs(i(vgwl6)) - i(vgwlb6)
let igate_local = igate_local + abs(i(vgwl7)) - i(vgwlb7)
let igate_local = igate_local + abs(i(vgwl8)) - i(vgwlb8)
let igate_local = igate_local + abs(i(vgwl9)) - i(vgwlb9)
let igate_local = igate_local + abs(i(vgwl10)) - i(vgwlb10)
let igate_local = igate_local + abs(i(vgwl11)) - i(vgwlb11)
let igate_local = igate_local + abs(i(vgwl12)) - i(vgwlb12)
let igate_local = igate_local + abs(i(vgwl13)) - i(vgwlb13)
let igate_local = igate_local + abs(i(vgwl14)) - i(vgwlb14)
let igate_local = igate_local + abs(i(vgwl15)) - i(vgwlb15)
let igate_local = igate_local - i(vgsb0)
let igate_local = igate_local - i(vgsb1)
let igate_local = igate_local - i(vgsb2)
let igate_local = igate_local - i(vgsb3)
let iarray = igate_local - i(vdd)
let iarray = iarray - i(vbl0) - i(vblb0)
let iarray = iarray - i(vbl1) - i(vblb1)
let iarray = iarray - i(vbl2) - i(vblb2)
let iarray = iarray - i(vbl3) - i(vblb3)
let iarray = iarray - i(vbl4) - i(vblb4)
let iarray = iarray - i(vbl5) - i(vblb5)
let iarray = iarray - i(vbl6) - i(vblb6)
let iarray = iarray - i(vbl7) - i(vblb7)
let iarray = iarray - i(vbl8) - i(vblb8)
let iarray = iarray - i(vbl9) - i(vblb9)
let iarray = iarray - i(vbl10) - i(vblb10)
let iarray = iarray - i(vbl11) - i(vblb11)
let iarray = iarray - i(vbl12) - i(vblb12)
let iarray = iarray - i(vbl13) - i(vblb13)
let iarray = iarray - i(vbl14) - i(vblb14)
let iarray = iarray - i(vbl15) - i(vblb15)
let igate = -i(vgpd)
linearize iarray igate_local igate
let i_ua = 1e6*mean(iarray[100,200])
echo "i_ua = $&i_ua"

let i_gates_na = 1e9*mean(igate_local[100,200])
echo "i_gates_na = $&i_gates_na"

let ig_pd_na = 1e9*mean(igate[100,200])
echo "ig_pd_na = $&ig_pd_na"
shell cat /proc/$$/stat
.endc

.end
