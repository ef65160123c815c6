* Stacked 10T bitcell

.subckt bitcell BL BLB WL VDD VSS

* Drawn in layout/bitcell.py, whose extracted netlist the benches simulate;
* this netlist is the LVS reference. The junction values are the estimate
* made before the cell was drawn and are not compared by LVS. In the drawn
* cell each pull-down is two 0.3 um fingers with the middle node in the
* shared centre diffusion, the two devices of every stack sit in separate
* active regions at least 1 um apart, and the access device shares its q
* diffusion with N2.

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
