# sram256

sram256 is a 256 x 1 synchronous SRAM macro on IHP SG13G2 (sg13_lv devices, 1.0 to 1.32 V, -40 to 125 C) for the configuration store of a safety controller. Its cell is a stacked 10T latch: every pull-up and pull-down is two devices in series, so a single device struck on only shares charge between a storage node and the middle node of its stack, V_Q = C_Q·Vdd/(C_Q + C_X) ("Novel SEU hardened PD SOI SRAM cell", section 3). The rest of the macro is a plain single-port design, written as hand-made SPICE subcircuits, one block a file.

```
 CLK ─► ctrl ─ PREB, WLEN, WEN ───────────────────────────────────────────┐
 RA[3:0] ─► latches ─► rowdec ─ WL[15:0] ─► array16 (16 x 16 bitcell) ─ BL/BLB[15:0]
 CA[3:0] ─► latches ─► colmux (decoder gated by WLEN) ◄────────────────────────┤
 WE, DIN ─► latches ─► prech_wd (precharge, write driver) ─ DL/DLB ─► sense_amp ─► DOUT
                     replica (RWL, RBL) ─► SAE ─► ctrl, sense_amp (reads only)
                     sense_amp ─► SADONE ─► ctrl (precharge returns after the decision)
```

## Ports

| port | direction | function |
|---|---|---|
| CLK | in | rising edge starts an access |
| RA[3:0], CA[3:0] | in | row and column address, captured at the rising edge |
| WE | in | 1 writes DIN, 0 reads |
| DIN | in | write data |
| DOUT | out | read data, held through writes and idle cycles |
| VDD, VSS | supply | 1.0 to 1.32 V |

## Operation

Every bitline, the data lines and the replica bitline are precharged whenever no access pulse is open, whatever the clock level. The input latches are open while the clock is low and no access pulse is open. The rising clock edge closes them and sets the access pulse flop, and they stay closed until the access has ended. WLEN opens after a copy of the slowest address path (predecoder and line driver), so no wordline or column opens on the old address.

- Read: the selected wordline and the replica wordline rise together. Four replica cells discharge the replica bitline, and its detector raises SAE. SAE closes WLEN and clocks the StrongARM latch, which is gated off in writes. The latch raises SADONE once it has resolved, and only then does precharge return, so SAE can't fall before the decision. An SR latch holds DOUT.
- Write: the write driver pulls DL or DLB low through the selected transmission gate for as long as WLEN is open. The pulse ends on a write timer of its own, never on the read replica: three dynamic stages, reset between writes, whose two long devices set the wordline near twice the shortest pulse that writes at sf.

## Blocks

| block | file | content |
|---|---|---|
| bitcell | cells/bitcell.spice, layout/bitcell.py | stacked 10T cell, drawn; the netlist is the LVS reference |
| array16 | cells/array16.spice, layout/array16.py | 16 x 16 drawn cells, mirrored in rows and columns |
| rowdec | cells/rowdec.spice | 2-bit predecoders, NAND3 per row gated by WLEN, inverter-chain drivers |
| prech_wd | cells/prech_wd.spice | bitline and data-line precharge and equalize, NMOS write drivers |
| colmux | cells/colmux.spice | column decoder gated by WLEN, 16:1 transmission-gate mux |
| sense_amp | cells/sense_amp.spice | StrongARM latch clocked in reads only, SR latch, DOUT driver, SADONE |
| replica | cells/replica.spice | replica wordline and bitline, k = 4 cells, SAE detector |
| ctrl | cells/ctrl.spice | input latches, access pulse flop, address-path copy, write timer, end of pulse |
| sram256 | cells/sram256.spice | the macro top |

## Layout

The bitcell and the array are drawn by two short klayout.db scripts, and `make layout` writes build/gds/bitcell.gds and build/gds/array16.gds (no GDS is committed). The cell follows the kit's ordinary logic rules with no exemption. Its pitch is 8.01 x 1.85 um (14.8 um²), and the array at that pitch is 128.2 x 29.6 um. signoff's area figures are the bounding boxes, which take in the shared heads and the well's overhang (bitcell.area_um2 = 22.2, array16.area_um2 = 3911).

![bitcell](doc/bitcell.png)

- The access device and N2 share one active strip, and N1 sits in its own strip 1.05 um away, with the middle node xn joined by a short metal1 strap. P2 and P1 sit 1.18 um apart, with the other side's P1B between them. The qb side is the q side turned by 180 degrees.
- Each pull-down is two 0.3 um fingers with the middle node in the shared centre diffusion, which keeps C_X small.
- Bitlines and the supply straps run on Metal2, the wordline and the supply rails on Metal3. The bitline contact, the VSS ends of N1 and the well and substrate ties are shared across the row edge.
- The ports and the inner nodes q, qb, xn, xp, xnb and xpb are labelled in the top cell, so benches and a layout fault's probes reach them.
- The array mirrors the cell in rows and columns, and every port of cells/array16.spice is labelled at its edge. A cell's nodes in the flat extracted array are named xr{row}c{column}_{node}.

doc/plot_layout.py draws the two PNGs from the GDS.

## Configurations

| configuration | kind | what it judges |
|---|---|---|
| signoff/sram256.toml | models | every locked row of the macro, on the extracted cell and array with the periphery as schematic |
| signoff/bitcell.toml | analog | DRC, LVS and extraction of the drawn cell, strike at every corner on the extracted cell, and the stack separation |
| signoff/array16.toml | analog | DRC, LVS and extraction of the drawn array, standby at ff on the extracted array |

The separation bench (benches/stack_separation.py) extracts the devices of the GDS with klayout.db, finds each pair of same-type devices with one gate net and a shared inner node, checks that these four stacks are those of the netlist that the other benches simulate, and prints the least distance between the two active regions of a stack.

## Results

Every figure below comes from one full `signoff run signoff/sram256.toml` of this design on 2026-12-22, on the schematic (estimated junctions and wire loads, no extracted layout yet). Mismatch rows take 200 fixed-seed samples. No figure here comes from the model, which is not built yet.

| row | limit | result | corner |
|---|---|---|---|
| pattern read back, typical | 32 of 32 | 32 | tt |
| pattern read back, every corner | 32 of 32 | 32 at each | tt, ss, ff, sf, fs |
| read access, clock edge to DOUT | at most 8 ns | 3.50 ns | ss (tt 1.63, ff 1.19, sf 2.68, fs 2.46) |
| bitline split at SAE less abs(mean) and 4 sigma of the offset | above 0 | 163 mV (split 209, offset mean -2.1, sigma 11.0) | ss |
| read SNM, mean - 4 sigma, 1.0 V | at least 50 mV | 74.2 mV | worst at ff (tt 150.7, ss 191.3, sf 191.7, fs 84.9) |
| wordline write margin, mean - 4 sigma, 1.0 V | at least 100 mV | 222.4 mV | worst at ss (tt 312.4, ff 421.9, sf 228.7, fs 418.2) |
| device strikes held | 20 of 20 | 20 at each | tt, ss, ff, sf, fs |
| array standby current | at most 1 uA | 0.905 uA | ff, 1.32 V, 125 C |
| energy per read or write | at most 1.5 pJ | **1.94 pJ (missed, pending)** | tt, 1.2 V, 27 C |
| storage-node critical charge (stretch) | at least 2 fC | 4.96 fC | ss |
| read SNM at 0.9 V, mean - 4 sigma (stretch) | at least 50 mV | 72.6 mV | worst at ff |

The macro bench's own checks of the design review hold at every corner in the same run: no DOUT edge in any write, no disturbed cell of the 256, both reads with row and column apart, the written cell at least 994 mV the right way when its wordline closes, no unselected wordline above 1.4% of vdd, and the write pulse at least 4.8 times the shortest pulse that writes (sf). With the clock held high after a write, every bitline stayed above 99.99% of vdd from one period after the edge. The first full run printed -3.1% at fs from a window that began inside the write (doc/notes/macro-idle-window.md); the figure here is from the CI run of the corrected bench (`.ci/run` on a clean clone, 2026-12-22, schematic), which reproduced every other figure of the table exactly and took 25 minutes of wall time and 170 CPU minutes.

Energy is the one binding row missed. At tt a write takes 1.94 pJ and a read 1.72 pJ; the control's flops and write timer and the restore of half-selected bitlines take most of it (doc/notes/macro-energy.md).

## Simulation cost

The macro bench holds about 3,500 devices. Its first netlist did not find an operating point in 7 minutes, and started from initial conditions it ran 25 ns in 138 s, about 65 minutes for the whole pattern. Starting from the start state and loosening reltol to the simulator's default 1e-3 brought it to the figures below (doc/notes/macro-simulation-cost.md). KLU bought nothing.

| corner | macro CPU minutes | Newton iterations | timepoints |
|---|---|---|---|
| tt | 22.2 | 57,464 | 13,621 |
| ss | 17.9 | 46,205 | 10,233 |
| ff | 21.5 | 55,794 | 13,894 |
| sf | 19.2 | 50,160 | 11,399 |
| fs | 17.3 | 44,536 | 10,441 |

Minutes of each bench in the same full run, all corners and samples added (8 cores, 23 minutes of wall time, 157 CPU minutes in all):

| bench | runs | CPU minutes | longest run |
|---|---|---|---|
| macro | 5 | 98.7 | 22.4 |
| write_time | 5 | 21.4 | 4.8 |
| margins | 2,000 | 19.1 | under 0.1 |
| sa_offset | 200 | 14.3 | under 0.1 |
| strike | 5 | 2.9 | 0.6 |
| standby | 1 | 0.3 | 0.3 |
| qcrit | 1 | 0.2 | 0.2 |

The planted fault (a stack's middle node tied to its storage node) reruns strike at every corner and adds about 0.6 minutes.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It runs every bench of `signoff/sram256.toml` at the corners of the locked limits (`signoff/sram256.limits.toml`, an exact copy of the lock) and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. Rows and parts that are not met or not built yet are listed in `signoff/pending`, with the best figure and the reason, and the run then ends SIGNOFF OPEN.

Two commands, from the project's root:

```
make signoff    # the main job: signoff run on every configuration in signoff/
make test       # the tests of the project's own measurement code
```

`make sim BENCH=macro CORNER=tt` runs one bench at one corner while designing. CI (`.ci/run`) installs numpy, scipy and pytest in a virtual environment, runs `make test`, then `make signoff`, and prints `signoff/pending`.

The macro bench's deck `benches/macro.sp` is generated by `benches/macro_pattern.py`, which also holds the access schedule that `benches/macro_measure.py` reads. A test checks that the committed deck equals the generator's output.

## Benches

| bench | holds | prints |
|---|---|---|
| macro | sram256 with the array | good_reads, t_access_ns, bl_split_mv, energy_pj, disturbed_cells, dout_changes_in_writes, apart_reads, write_q_at_close_mv, wl_unselected_max_pct, idle_bl_min_pct, cost of the run |
| write_time | one column behind the real control, and the same column driven from sources | delivered_ns, shortest_ns, pulse_ratio |
| margins | one bitcell, one mismatch sample a run | rsnm_mv, wm_mv |
| sa_offset | the sense amplifier behind a mux gate, one mismatch sample a run | offset_mv |
| strike | the bitcell in a 16-cell column, 10 devices x 2 states | held and each case's excursion |
| qcrit | the bitcell | qcrit_fc, least of both nodes in both states |
| standby | array16, idle | i_ua, gate current of one on pull-down |

The macro bench writes the checkerboard on the 16 diagonal addresses and reads it in rising order, then writes the inverse and reads it in falling order. DOUT starts opposite to the first read, and a read counts only with a single DOUT edge of its own, in the right direction, in its own cycle. Every other cell starts opposite to the diagonal cell of its column. Row 5, column 10 and row 10, column 5 are then written opposite to their start state and read, so a row and column address mix-up shows. The clock is held high for 40 ns in the second of those writes, and every bitline must stay precharged from one period after that edge until the clock falls. All 256 cells are compared with the expected pattern at the end.

## Documents

- doc/design_review.rst: the review findings, their fixes and the run that covers each.
- doc/notes/: design failures met on the way, with cause and fix.
