* Stacked 10T bitcell

.subckt bitcell BL BLB WL VDD VSS

* Junctions follow the intended layout, with the two devices of each stack in
* separate active regions at least 1 um apart. Each pull-down is folded into two
* 0.3 um fingers with the middle node in its shared centre diffusion
* (0.3 x 0.38 um), so a middle node is two such diffusions joined by a short
* metal1 wire. Other diffusions are contacted ends of w x 0.34 um, except the
* bitline contact, which is shared with the mirrored neighbour row
* (0.2 x 0.19 um a cell).

* Q SIDE
XP1  xp  qb VDD VDD sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long: a third of the leakage at 0.13 um
XP2  q   qb xp  VDD sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XP1, and weak against the write path
XN2  q   qb xn  VSS sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.114p ad=0.204p ps=1.36u pd=2.56u $ stack of two at three times the access width, cell ratio near 1.5
XN1  xn  qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u $ as XN2, its gate area sets standby gate current
XA   BL  WL q   VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u $ leaks less than 0.15 um (narrow-width effect)

* QB SIDE
XP1B xpb q  VDD VDD sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long: a third of the leakage at 0.13 um
XP2B qb  q  xpb VDD sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XP1B, and weak against the write path
XN2B qb  q  xnb VSS sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.114p ad=0.204p ps=1.36u pd=2.56u $ stack of two at three times the access width, cell ratio near 1.5
XN1B xnb q  VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u $ as XN2B, its gate area sets standby gate current
XAB  BLB WL qb  VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u $ leaks less than 0.15 um (narrow-width effect)

.ends bitcell
