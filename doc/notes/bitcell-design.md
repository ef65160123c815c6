# Bitcell and array

## Design

The cell is a stacked 10T latch. Each pull-up and pull-down is two devices in series, and all four devices of a side take their gates from the opposite storage node. A single device struck on can then only share charge between a storage node and the middle node of its stack, because the other device of the stack stays off.

| device | size (w/l, um) | reason |
|---|---|---|
| XN1, XN2, XN1B, XN2B | 0.6/0.13, two 0.3 um fingers | stack of two at three times the access width, cell ratio near 1.5; gate area sets standby gate current |
| XP1, XP2, XP1B, XP2B | 0.15/0.3 | long channel leaks a third of a 0.13 um device, and keeps the pull-up weak against the write path |
| XA, XAB | 0.2/0.13 | least leakage: at ff a 0.15 um device leaks 2.2 nA, a 0.2 um one 1.7 nA (narrow-width effect) |

Junction areas and perimeters are given explicitly for a layout in which the two devices of each stack sit in separate active regions at least 1 um apart. Each pull-down is folded so that its middle-node terminal is the shared centre diffusion (0.3 x 0.38 um), which keeps C_X small. Wire loads were estimates at 0.2 fF/um until the cell was drawn: 0.8 fF on q and qb, 0.26 fF on each middle node. The drawn cell carries 1.7 to 2.0 fF on q and qb and 0.4 fF on each middle node (extracted wire alone), and the benches now simulate its extracted netlist.

The array is 16 x 16 cells (XR{r}C{c}) with plain capacitors for the bitline and wordline wire, from an estimated cell pitch of 3.6 um along the wordline and 3.0 um along the bitline: 0.6 fF a cell on each bitline and 0.72 fF a cell on each wordline.

## Node capacitance

Small-signal capacitance at 1 MHz in hold, schematic, tt (1.2 V, 27 C):

| node | state | C (fF) |
|---|---|---|
| q | stored 1 | 4.61 |
| xn (off NMOS stack) | stored 1 | 1.17 |
| qb | stored 0 | 4.44 |
| xpb (off PMOS stack) | stored 0 | 0.55 |

C_Q/C_X is 3.9 for the NMOS stack and 8.1 for the PMOS stack. A hand estimate from the junction areas agrees for xn: 0.22 fF of bottom junction, 0.07 fF of sidewall, about 0.55 fF of gate overlap and 0.26 fF of wire.

## Benches

- margins: the read butterfly is taken in rotated coordinates. A controlled source forces one storage node so that the pair sits at a swept u = (qb - q)/sqrt(2), and the cell's other half sets v. Both curves are swept on the same u grid, and the smaller lobe's largest diagonal gives the SNM. Points where a forced node leaves the rails are masked, since the curves cross again there. A cell with a collapsed lobe reads about 0 mV. The write margin comes from a DC sweep of the wordline to 1.5 vdd, with BL pulled to 0 through the write driver and mux gate and BLB held at vdd through a mux gate.
- strike: the cell sits in a 16-cell column with both bitlines precharged by an on PMOS (1.0/0.13 um). Each of the 10 devices has a twin of its own size joined across it through 1 ohm in its own case and isolated by 1 Tohm otherwise. The twin's gate is on for 1 ns with 20 ps edges. The operating point is solved with q, qb and every middle node held by .ic (PMOS middle nodes at vdd, NMOS middle nodes at 0), which is the worst level for whichever stack is off. A case holds when q - qb keeps its sign by more than vdd/2 at 4.5 ns, 3 ns after the strike ends.
- qcrit: Gaussian current of 10 ps centre and 2 ps standard deviation, the shape of "SEU Sensitivity of Junctionless SOI MOSFETs-based 6T SRAM Cells Investigated by 3D TCAD Simulation", section 2, whose characteristic width we take as the standard deviation. Bisection from 0 to 20 fC in 12 steps (5 aC) for each of the four cases.
- standby: the whole array, checkerboard by .ic, with one source per bitline so that access leakage is counted. The figure is the mean over 100 to 200 ns of a transient.

## Results

Schematic, with estimated wire loads. Margins at 1.0 V over mismatch samples with fixed seeds.

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| rsnm_mv mean, sigma (20 samples) | 189.3, 9.7 | 230.9, 10.0 | 111.2, 9.6 | 231.6, 10.0 | 121.6, 9.5 |
| rsnm_mv mean - 4 sigma | 150.3 | 191.0 | 72.8 | 191.8 | 83.7 |
| wm_mv mean, sigma (20 samples) | 394.7, 22.6 | 303.5, 22.1 | 506.1, 23.3 | 309.0, 22.2 | 502.4, 23.2 |
| wm_mv mean - 4 sigma | 304.3 | 215.0 | 413.0 | 220.4 | 409.8 |
| strike held | 20 | 20 | 20 | 20 | 20 |
| qcrit_fc | 6.79 | 4.96 | 8.78 | 5.21 | 5.71 |
| standby i_ua | 0.009 | 0.0004 | 0.905 | 0.0012 | 0.288 |
| standby ig_pd_na | 0.011 | 0.0005 | 0.132 | 0.001 | 0.010 |

At tt and 1.0 V, 200 samples give rsnm_mv 188.8 mean, 9.5 sigma (150.7 at mean - 4 sigma) and wm_mv 394.5 mean, 20.5 sigma (312.4). At 0.9 V, 20 samples give an rsnm_mv mean - 4 sigma of 138.9 (tt), 78.5 (fs) and 71.5 (ff).

At ff the standby current splits into 0.44 uA of access leakage from the bitlines (1.7 nA a cell), 0.27 uA through the off NMOS stacks, 0.07 uA of pull-down gate current and the rest through the off PMOS stacks and junctions.

The strike excursions stay below 220 mV at every corner. The largest is the access device on the stored-0 side, which acts as a read against a precharged bitline. A charge-sharing strike on XN2 or XP2B moves its storage node by less than C_X/(C_Q+C_X) of vdd, because the on stack restores the node during the 20 ps gate edge. The twin's gate edge also couples about 80 mV into its drain node, so a strike on an on device still shows an excursion.

## Open points

- The PMOS stack at 0.3 um length slows the flip in a write. From wordline mid-rise to the rising node at 90%, it takes 0.97 ns at fs (1.0 V, -40 C), against 0.45 ns with 0.13 um devices. The write-timing path must cover twice this.
- The standby row is met at ff with 10% margin (0.905 uA). The access device leakage is the largest part and can't be cut further at this width and length.
- ig_pd_na read the device by its schematic instance name, which the extracted array does not keep. It now comes from a kit device of the pull-down's size in the standby deck.
