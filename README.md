# sram256

sram256 is a 256 x 1 synchronous SRAM macro on IHP SG13G2 (sg13_lv devices, 1.0 to 1.32 V, -40 to 125 C) for the configuration store of a safety controller. Its cell is a stacked 10T latch: every pull-up and pull-down is two devices in series, so a single device struck on only shares charge between a storage node and the middle node of its stack, V_Q = C_Q·Vdd/(C_Q + C_X) ("Novel SEU hardened PD SOI SRAM cell", section 3). The rest of the macro is a plain single-port design, written as hand-made SPICE subcircuits, one block a file.

```
 CLK ─► ctrl ─ PREB, WLEN, WEN ──────────────────────────────────────────────────────┐
 RA[3:0] ─► latches ─► rowdec ─ GWL/GWLB[15:0] ─► array16 (16 x 16 bitcell, 64 wl_gate) ─ BL/BLB[15:0]
 CA[3:0] ─► latches ─► colmux (group selects GSB[3:0], mux held to the pulse's end) ◄──────┤
 CA[3:0] ─► latches ─► prech_wd (column-wise precharge, write driver) ─ DL/DLB ─► sense_amp ─► DOUT
 WE, DIN ─► latches ─► prech_wd
                     replica (RGWL, local gate copy, RWL, RBL) ─► SAE ─► ctrl, sense_amp (reads only)
                     sense_amp ─► SADONE ─► ctrl (precharge returns after the decision)
```

## Operation

Every bitline, the data lines and the replica bitline are precharged whenever no access pulse is open, whatever the clock level. The input latches are open while the clock is low and no access pulse is open. The rising clock edge closes them and sets the access pulse flop, and they stay closed until the access has ended. WLEN opens after a copy of the slowest address path (predecoder and line driver), so no wordline or column opens on the old address.

The wordline is divided. rowdec drives a global wordline GWL and its complement GWLB for each row, and colmux drives a group select complement GSB for each group of four adjacent columns. A local gate for each row and group (cells/wl_gate.spice) raises the local wordline of its four cells only while GWL is high and GSB is low, so an access opens four cells: the addressed cell and three held cells. Only the addressed column's precharge turns off in an access. The other three columns of the open group keep theirs on, so their accessed cells sit in the read condition with the bitline held above 85% of vdd, and the twelve columns of the closed groups stay precharged with their cells closed. The local gate's pull-up takes its source from GWL, so in every other row a struck pull-up meets 0 V.

- Read: the selected local wordline and the replica's rise together, since the replica wordline passes through a copy of the local gate with a group's load. Four replica cells discharge the replica bitline, and its detector raises SAE. SAE closes WLEN and clocks the StrongARM latch, which is gated off in writes. The latch raises SADONE once it has resolved, and only then does precharge return, so SAE can't fall before the decision. An SR latch holds DOUT. The column mux opens with WLEN and stays open until the access pulse ends, after every local wordline is off, so the read column never drains alone. An NMOS clamp on every bitline of the groups not being written stops a bitline near vdd - Vtn, above the level at which a struck access device writes a cell (doc/notes/prech_wd-read-column-clamp.md).
- Write: the write driver pulls DL or DLB low through the selected transmission gate for as long as WLEN is open. The pulse ends on a write timer of its own, never on the read replica: three dynamic stages, reset between writes, whose two long devices set the wordline near twice the shortest pulse that writes at sf.
- A read timer, built like the write timer and started by SAE in reads, ends a read whose sense amplifier never decides. Its delay from SAE (1.9 ns at ss) is at least twice the slowest decision, so a normal read always ends on SADONE first and the timer never moves.

### Power-up

The macro has no reset pin. After a supply ramp from 0 V with the clock held low, it reaches idle with precharge on, every wordline low and no access pulse open. The ramp lets the simulator pick the start, so the benches also force the access pulse flop open with the WE latch at either level. An access pulse that powers up open ends on the write timer if WE was latched 1 and on the read timer if it was latched 0, since SADONE can't rise while the data lines are not precharged. From a forced open pulse the macro is idle 1.2 to 3.9 ns after the supply is up (ff to ss), and after a 200 ns ramp it is idle once the supply is within 10% of its final level, 180 ns into the ramp. Every run gives two idle cycles of 10 ns with the clock low before the first access. The slowest forced start needs less than half of one, but only two were run. CI runs the three power-up benches at ss and ff: in the `.ci/run` of 9314c41 every start left every global, local and replica wordline below 0.04% of vdd and the lowest bitline, data line and replica bitline above 98.3% in the half period before the first clock edge (bitline 0 at ff, a 0.1 ns dip by coupling from its held precharge's gate when the column address changes, half a period ahead of the edge), and both reads after two writes were right. `make powerup-corners` ran them at tt, sf and fs on commit 599e738, before the wordline was divided, with the same outcome; it has not been run on the divided wordline.

## Blocks

| block | file | content |
|---|---|---|
| bitcell | cells/bitcell.spice, layout/bitcell.py | stacked 10T cell, drawn; the netlist is the LVS reference |
| array16 | cells/array16.spice, layout/array16.py | 16 x 16 drawn cells, mirrored in rows and columns, with the 64 local gates in two strips |
| wl_gate | cells/wl_gate.spice, layout/wl_gate.py | local wordline gate: pull-up from GWL gated by GSB, pull-downs on GSB and GWLB |
| rowdec | cells/rowdec.spice | 2-bit predecoders, NAND3 per row gated by WLEN, inverter-chain drivers of GWL and GWLB |
| prech_wd | cells/prech_wd.spice | column decoder, column-wise precharge and equalize held through the access, bitline clamps, data-line precharge, NMOS write drivers |
| colmux | cells/colmux.spice | group selects gated by WLEN, a latch that holds the mux open until the pulse ends, 16:1 transmission-gate mux |
| sense_amp | cells/sense_amp.spice | StrongARM latch clocked in reads only, SR latch, DOUT driver, SADONE |
| replica | cells/replica.spice | replica global wordline, a copy of the local gate with a group's load, replica bitline, k = 4 cells, SAE detector |
| ctrl | cells/ctrl.spice | input latches, access pulse flop, address-path copy, write and read timers, end of pulse |
| sram256 | cells/sram256.spice | the macro top |
| march_bist | rtl/march_bist.sv | March C- self-test controller, SystemVerilog |
| model | model/ | Python model of read access, failure probability and upset, fed by block simulations |

## Layout

The bitcell and the array are drawn by two short klayout.db scripts, and `make layout` writes build/gds/bitcell.gds and build/gds/array16.gds (no GDS is committed). The cell uses the kit's ordinary logic rules with no SRAM exemption. signoff's DRC runs the kit's KLayout deck with its front-end and back-end rules, off-grid, angle, pin, forbidden-layer and recommended rules, and the kit's maximal rule deck, and finds no error in either block. Antenna rules are not run, and density rules are not run on either block, since neither is marked for density (a block this small sits inside a macro's fill). Its pitch is 8.01 x 1.85 um (14.8 um²). The array holds the 16 x 16 cells and two strips of 4.56 um with the 64 local wordline gates, and measures 137.5 x 30.5 um. signoff's area figures are the bounding boxes, which take in the shared heads and the well's overhang (bitcell.area_um2 = 22.2 in the `.ci/run` of 17b08bb, array16.area_um2 = 4196 against the design's 4,300 in the `.ci/run` of 9314c41, drawn layout).

![bitcell](doc/bitcell.png)

- The access device and N2 share one active strip, and N1 sits in its own strip 1.05 um away (the separation bench on the drawn cell, same run), with the middle node xn joined by a short metal1 strap. P2 and P1 sit 1.18 um apart, with the other side's P1B between them. The qb side is the q side turned by 180 degrees.
- Each pull-down is two 0.3 um fingers with the middle node in the shared centre diffusion, which keeps C_X small.
- Bitlines and the supply straps run on Metal2, the wordline and the supply rails on Metal3. The bitline contact, the VSS ends of N1 and the well and substrate ties are shared across the row edge.
- The ports and the inner nodes q, qb, xn, xp, xnb and xpb are labelled in the top cell, so benches and a layout fault's probes reach them.
- The array mirrors the cell in rows and columns, and every port of cells/array16.spice is labelled at its edge. A cell's nodes in the flat extracted array are named xr{row}c{column}_{node}, and the local wordlines lwl{row}g{group}.
- layout/wl_gate.py draws the local gate, and each strip holds the gates of the group on its left and, mirrored, of the group on its right, with the pull-ups of both in one well down its centre and a well tie at every VDD row edge. The cell's Metal3 wordline is the local wordline of its group, and a 0.21 um gap between groups 1 and 2 keeps their local wordlines apart. GWL and GWLB run on Metal4 over each row, and each GSB runs on Metal2 down its strip (doc/notes/array16-local-gates.md).

![array16](doc/array16.png)

doc/plot_layout.py draws the two PNGs from the GDS.

## Configurations

| configuration | kind | what it judges |
|---|---|---|
| signoff/sram256.toml | models | every locked row of the macro, on the extracted cell and array with the periphery as schematic |
| signoff/bitcell.toml | analog | DRC, LVS and extraction of the drawn cell, strike at every corner on the extracted cell, and the stack separation |
| signoff/array16.toml | analog | DRC, LVS and extraction of the drawn array with its local gates, standby at ff on the extracted array, and its bounding box |

The separation bench (benches/stack_separation.py) extracts the devices of the GDS with klayout.db, finds each pair of same-type devices with one gate net and a shared inner node, checks that these four stacks are those of the netlist that the other benches simulate, and prints the least distance between the two active regions of a stack.

## Results

Every figure below comes from the `.ci/run` of commit 9314c41 on a clean clone (empty HOME, PYTHON_EXE unset, 2026-12-24), unless the row says otherwise. All three configurations ended SIGNOFF PASS, with every planted fault caught, in 100.4 minutes of wall time on a machine about twice as slow as the one of the earlier runs (see Simulation cost). The commits after it change documents, the time-outs and the order of the benches in signoff/sram256.toml. Its benches simulate the extracted cell and array (parasitics "c", Magic through signoff), with the periphery (ctrl, replica, rowdec, prech_wd, colmux, sense_amp) as schematic with estimated junctions and wire loads. The source column names what was simulated: the model's figures come from its own block simulations in the same run. Mismatch rows take 200 fixed-seed samples. doc/datasheet.md holds every figure at every corner.

| row | limit | result | corner | source |
|---|---|---|---|---|
| pattern read back, typical | 32 of 32 | 32 | tt | extracted array, schematic periphery |
| pattern read back, every corner | 32 of 32 | 32 at each | tt, ss, ff, sf, fs | extracted array, schematic periphery |
| read access, clock edge to DOUT | at most 8 ns | 3.76 ns | ss (tt 1.74, ff 1.27, sf 2.84, fs 2.66) | extracted array, schematic periphery |
| read access from the model | within 10% of the macro's | 3.60 ns, -4.4% | ss (tt 1.71, ff 1.25, sf 2.74, fs 2.58; at most 4.4% short) | model |
| bitline split at SAE less abs(mean) and 4 sigma of the offset | above 0 | 90 mV (split 136, offset mean -2.2, sigma 11.0) | ss | split: extracted array; offset: schematic sense amplifier |
| read SNM, mean - 4 sigma, 1.0 V | at least 50 mV | 74.2 mV | worst at ff (tt 149.9, ss 189.6, sf 190.5, fs 84.6) | extracted cell |
| wordline write margin, mean - 4 sigma, 1.0 V | at least 100 mV | 212.8 mV | worst at ss (tt 301.6, ff 410.2, sf 218.6, fs 406.9) | extracted cell |
| model sigma over the 200-run sigma, 1.0 V (project goal) | 0.8 to 1.2 | read 0.98 to 1.01, write 0.92 to 0.97 | every corner | model, extracted cell |
| device strikes held | 20 of 20 | 20 at each | tt, ss, ff, sf, fs | extracted cell |
| array standby current, every array port counted | at most 1 uA | 0.916 uA (local gates 7.6 nA) | ff, 1.32 V, 125 C | extracted array |
| energy per read or write | at most 1.5 pJ | 1.480 pJ (read; write 1.273) | tt, 1.2 V, 27 C | extracted array, schematic periphery |
| storage-node critical charge (stretch) | at least 2 fC | 5.65 fC (model 5.33) | ss | extracted cell; model |
| read SNM at 0.9 V, mean - 4 sigma (stretch) | at least 50 mV | 72.3 mV | worst at ff | extracted cell |
| power-up, ramp and both forced starts: highest wordline (global, local, replica), lowest bitline, data line or replica bitline before the first edge, good reads | at most 10%, at least 90% of vdd, 2 of 2 | at most 0.04%, at least 98.3%, 2 at each | ss, ff | extracted array, schematic periphery |
| access-phase strike cases held: held column in a read and a write, read column (of 4), read cell and held cell in a read and a write (of 6), closed group and local gate (of 1) | all | all at each | tt, ss, ff, sf, fs | extracted cell, schematic periphery |
| lowest held bitline, read and write | at least 85% of vdd | 86.8% | fs (tt 87.8, ss 91.8, ff 88.3, sf 93.0) | extracted cell, schematic periphery |
| read column's lowest bitline above the flip level | at least 100 mV | 112 mV | ss (tt 126, ff 278, sf 139, fs 125) | extracted cell, schematic periphery |
| written column's strike cases (stretch, a stated window) | | 2 of 4 at each; below the flip level 0.97 to 2.17 ns a write | tt, ss, ff, sf, fs | extracted cell, schematic periphery |
| array bounding box (signoff/array16.toml) | at most 4,300 um² | 4,196 um² | geometry | drawn array |
| stack separation (signoff/bitcell.toml) | at least 1 um | 1.05 um (NMOS), 1.18 um (PMOS) | geometry | drawn cell |
| self-test bench: failures, addresses, unknown outputs after reset | 0, 256, 0 | 0, 256, 0 | once | RTL in Icarus |
| controller through the stock flow: violations, setup and hold slack | 0 violations, no negative slack at 10 ns and 5% derate | 0; setup 1.026 ns (slow), 1.598 (fast); hold 0.329 (slow), 0.137 (fast) | kit's slow and fast Liberty | routed |

The macro bench's own checks of the design review hold at every corner in the same run: no DOUT edge in any write, no disturbed cell of the 256, both reads with row and column apart, the written cell at least 859 mV the right way when its local wordline closes (sf), no unselected or closed local wordline above 1.31% of vdd (sf), and every bitline above 99.99% of vdd with the clock held high after a write. The write pulse is 1.56 times the shortest pulse that writes at sf and 1.80 times at ss, so the binding ratio of 1 holds and the design's target of 2 (the stretch row write_pulse_margin) is missed at those two corners.

| write_time | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| delivered pulse (ns) | 0.96 | 1.45 | 0.85 | 1.12 | 1.66 |
| shortest pulse that writes (ns) | 0.36 | 0.80 | 0.28 | 0.72 | 0.50 |
| ratio | 2.65 | 1.80 | 3.07 | 1.56 | 3.34 |

The local wordline opens about 0.1 ns (ff) to 0.25 ns (ss) later after WLEN than the first cut's wordline, because its pull-up passes GWL only once GWL is a threshold above it (doc/notes/rowdec-local-wordline-lag.md). The write timer is unchanged, so the delivered pulse is 0.05 ns shorter at tt and the read access 0.08 ns (tt) to 0.13 ns (ss) longer than in the `.ci/run` of f0050e3.

signoff/bitcell.toml and signoff/array16.toml ended SIGNOFF PASS in the same run: zero DRC errors in the kit's deck, LVS matched (10 devices and 5 ports for the cell, 2,752 devices and 70 ports for the array with its local gates), strike 20 of 20 at every corner on the extracted cell, standby 0.916 uA at ff on the extracted array, the array within its area, and both planted layout faults caught. The four planted faults of signoff/sram256.toml were caught too.

At the five range crossings that no corner holds (`make crossings`, doc/crossings.md, extracted cell and array, before the read timer, the access-phase and power-up benches and the divided wordline) every read, strike case and review check holds, read access is at most 3.33 ns (ss, 1.0 V, 125 C), and the write pulse is at least 2.24 times the shortest. Energy at 1.32 V reaches 1.64 pJ, outside the row's condition of 1.2 V.

### Model

model/ sums the read access as t_clk→WL + t_WL→SAE + t_SAE→DOUT, each term from a block simulation of today's cells at the corner (the path through ctrl, rowdec, the local gates and replica with 16 extracted cells on the four local wordlines of row 0, the column, and the sense amplifier with the split that the column's read current gives). In the `.ci/run` of 9314c41 it reads 1.5 to 4.4% short of the macro bench at every corner (model against extracted array and schematic periphery). Part of the gap at the slow corners is the macro bench's own 0.1 ns output step, which in separate runs of the model's path deck added about 0.1 ns to t_clk→WL at ss (doc/notes/model-access.md). The replica's equation, C_RBL·V_trip/(k·I_cell), gives 0.84 to 0.89 of the replica bitline's simulated fall to its trip point (0.78 to 0.82 before the wordline was divided), and the detector's delay makes up the rest of t_WL→SAE.

The failure probability of one cell is Φ(-μ/σ), with μ from the nominal extracted cell at supplies from 0.2 to 1.32 V and σ from every extracted device's sensitivity to the kit's four mismatch terms. At 1.0 V and tt it is about 10^-58 for a read and 10^-78 for a write, and the model puts a few of the 256 cells at risk only at 0.2 V, where the controller's bench plants the map that it draws (tests/cases/failmap_low_supply.txt). Upset takes C_Q and C_X from the model's own small-signal run, and Q_crit as C_Q times the swing to the opposite inverter's trip point plus the restoring current over the flip time. That gives 5.1 to 6.7 fC in the `.ci/run` of 9314c41, 6 to 20% below the qcrit bench, and 5.7% below it at ss (doc/notes/model-upset.md).

### Self-test

rtl/march_bist.sv runs March C- (2,560 operations) over all 256 addresses, one operation a cycle, launching RA, CA, WE and DIN from the falling edge and comparing DOUT at the edge after each read. Its bench (benches/bist.py, tb/) checks the exact sequence fault-free and plants 33 memory faults (stuck-at, transition, inversion, idempotent and state coupling, three address-decoder faults, and the model's fault map, whole and cell by cell). The controller flags each of them. Through the kit's stock OpenROAD flow it has 192 cells besides fill and takes about 1 minute (doc/notes/flow-controller.md). The kit's slow Liberty is at 1.08 V, so the controller's timing at the macro's 1.0 V floor is not signed off.

### Charge sharing

C_Q and C_X of the extracted cell, from the node_cap bench in the `.ci/run` of f0050e3, the same values as in that of 17b08bb (1 GHz small signal in hold, the side with the lesser ratio, extracted cell):

| stack | C_Q (fF) | C_X (fF) | C_Q/C_X | range over the five corners |
|---|---|---|---|---|
| NMOS (q and xn, q stored 1) | 4.85 | 1.30 | 3.73 | 3.71 to 3.76 |
| PMOS (q and xp, q stored 0) | 4.16 | 0.76 | 5.48 | 5.12 to 5.60 |

The schematic's ratios were 3.9 and 8.1 (first cut with estimated wire loads, 1 MHz, doc/notes/bitcell-design.md). The drawn cell's storage nodes and middle nodes both carry more wire than estimated, and its PMOS heads are twice the estimated diffusion, so the PMOS ratio fell most. At 1 MHz the extracted cell gave 3.71 and 6.08 at tt (an earlier node_cap run of 2026-12-23, before the bench moved to 1 GHz). A struck N2 then leaves q at about C_Q/(C_Q + C_X) = 79% of vdd before the on stack restores it (the model's 78.8% at tt in the same run).

### Strike during an access

An access opens four cells, one group's local wordline, and turns only the addressed column's precharge off. The access-phase strike bench (benches/access_strike.sp, extracted cell, schematic periphery) strikes cells in every phase of a read and a write: cells in another row of the held, read and written columns from the moment their bitline falls through the flip level, the cells that the open wordline holds in the read condition from its rise, a closed group's cell and another row's local gate. In the `.ci/run` of 9314c41 every case outside the written column held at every corner: 4 of 4 in the held and read columns in reads and writes, 6 of 6 for the read cell and for the held cells in reads and writes, and the closed group's and the local gate's case. The held bitlines stayed at 86.8% of vdd or more (fs) and the read column's at least 112 mV above the flip level (ss).

The written column keeps its window: the write driver holds one of its bitlines at 0 V, and a struck access device beside a stored 1 in another row writes that cell, 2 of 4 cases at every corner. A cell's access devices are single, so no periphery can close it. Before the wordline was divided, a read lost 2 of 4 half-selected cases at every corner with the strike timed by the flip level (commit 29df412). doc/strike_bitline_low.md has the bench, every figure before and after, and the windows.

## Simulation cost

The extracted array holds 3,584 cell devices, 192 local gate devices and about 2,200 fF of extracted wire. The macro, write_time, standby and the model's column and read-path decks run with KLU, which gives the same Newton iterations and timepoints as Sparse and the same figures (doc/notes/simulation-cost-klu.md).

Every deck ends by printing ngspice's own process status, and `python3 doc/bench_cost.py build/signoff/sram256` sums its user and system time per bench (and `.../faults/NAME/run` for a planted fault). The figures below come from the `.ci/run` of 9314c41 (8 cores, all busy), against the `.ci/run` of f0050e3. The benches whose decks and cells this work left alone took 1.6 (margins) to 2.0 times (sa_offset, setup, strike) their CPU of f0050e3, so this run's machine was about twice as slow, and the last column divides by 2.0.

| configuration | bench | runs | CPU minutes, f0050e3 | CPU minutes, 9314c41 | longest run | 9314c41 / 2.0 |
|---|---|---|---|---|---|---|
| sram256 | macro | 5 | 135.7 | 269.3 | 62.9 | 134.7 |
| sram256 | access_strike | 5 | 16.0 | 89.3 | 18.6 | 44.7 |
| sram256 | write_time | 5 | 22.5 | 46.4 | 10.6 | 23.2 |
| sram256 | model | 5 | 21.8 | 37.0 | 7.9 | 18.5 |
| sram256 | margins | 2,000 | 19.3 | 30.1 | under 0.1 | 15.1 |
| sram256 | sa_offset | 200 | 13.8 | 27.6 | 0.2 | 13.8 |
| sram256 | setup | 5 | 10.7 | 21.5 | 4.6 | 10.8 |
| sram256 | powerup_ramp, powerup_read_start, powerup_write_start | 6 | 16.4 | 35.2 | 9.0 | 17.6 |
| sram256 | strike | 5 | 4.9 | 9.9 | 2.3 | 5.0 |
| sram256 | qcrit, standby, write_pulse, node_cap | 16 | 3.5 | 6.3 | 0.7 | 3.2 |
| sram256 | planted faults (held precharge: access_strike at fs; replica: model at ss; timer: write_pulse at 5 corners) | 7 | 5.0 | 20.8 | 12.4 | 10.4 |
| bitcell, array16 | strike, standby, and the layout faults that rerun strike | 11 | 10.5 | 21.3 | 2.2 | 10.7 |
| all | | | 280.1 | 614.7 | | 307 |

- The divided wordline left the macro's cost as it was: 57,307 Newton iterations at tt, and 134.7 CPU-minutes at the earlier machine's speed against 135.7.
- The access-phase bench grew from 21 to 41 runs a corner (doc/strike_bitline_low.md), about 29 CPU-minutes more at the earlier machine's speed, and its planted fault reruns it at fs. The run misses the target of 15 CPU-minutes over the 267 of the `.ci/run` of e3f8378 and the bench's own target of 30 (signoff/pending, ci_cpu_budget and access_strike_cpu).
- The whole `.ci/run` took 100.4 minutes of wall time and 622.3 CPU-minutes by its own count (bash's `times` over every process it ran). The macro's five runs took 45 to 63 minutes each, and signoff then started the access-phase bench after them. The benches are now listed longest first in signoff/sram256.toml, so that the access-phase bench shares the cores with the macro's runs; that order has not been run whole yet. CI's limit is 120 minutes (signoff/pending, ci_wall_time).
- Each time-out is at least twice the bench's slowest run in this run.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It runs every bench of a configuration at the corners of its locked limits (signoff/NAME.limits.toml, exact copies of the lock) and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. Rows and parts that are not met or not built yet are listed in `signoff/pending`, with the best figure and the reason, and the run then ends SIGNOFF OPEN.

From the project's root:

```
make layout     # build/gds/bitcell.gds and build/gds/array16.gds from their scripts
make signoff    # the main job: signoff run on every configuration in signoff/, side by side
make test       # the tests of the project's own measurement code
```

`make signoff` runs the two drawn-block configurations beside sram256, each with its own build folder and log (build/logs/), and prints the logs in turn. `make sim BENCH=macro CORNER=tt` runs one bench at one corner while designing. `make datasheet RUN_NAME="..."` fills doc/datasheet.md from a finished run's spec/values.csv (copied to tests/cases/datasheet_values.csv, which a test holds the datasheet to) and redraws its curves with matplotlib, which CI doesn't install. `make strike-bitline-low`, `make strike-access-crossing`, `make powerup-corners` and `make crossings` run outside CI and gate nothing; their results are in doc/strike_bitline_low.md, the power-up section above and doc/crossings.md. CI (`.ci/run`) checks that ngspice, signoff, Icarus Verilog, Yosys, OpenROAD and OpenROAD-flow-scripts ($FLOW_HOME) are on the machine, installs numpy, scipy, pytest and klayout in a virtual environment, runs `make test`, then `make signoff`, and prints `signoff/pending`.

The macro bench's deck `benches/macro.sp` is generated by `benches/macro_pattern.py`, which also holds the access schedule that `benches/macro_measure.py` reads. A test checks that the committed deck equals the generator's output.

The planted faults are patches in tests/faults/, each rebuilt and caught by a row:

| fault | configuration | caught by |
|---|---|---|
| stack_in_one_active: the q-side NMOS stack's middle node joined in active, one active region | bitcell | stack_separation |
| middle_node_bridge: a metal1 strap shorts xn to q | bitcell | strike (18 of 20 at every corner) |
| write_timer_short_nmos: the timer's long NMOS drawn at 0.13 um | sram256 | write_pulse_writes (0.43 ns delivered at sf, not written) |
| replica_wordline_narrow: the replica global wordline's driver PMOS at 0.32 um, not 3.2 um | sram256 | model_read_access_budget (the model's read access at ss moves from 3.60 to 4.85 ns, commit aefac8e) |
| held_precharge_on_pulse: every column's held precharge takes its gate from PREB | sram256 | held_bitline_write_fs (0.16% of vdd at fs, commit aefac8e) |
| bist_element_data_copied: element ⇑(r1,w0) takes the data of ⇑(r0,w1) | sram256 | bist_failures |

## Benches

| bench | holds | prints |
|---|---|---|
| macro | sram256 with the extracted array | good_reads, t_access_ns, bl_split_mv, energy_pj, disturbed_cells, dout_changes_in_writes, apart_reads, write_q_at_close_mv, wl_unselected_max_pct, idle_bl_min_pct, cost of the run |
| write_time | one column behind the real control, and the same column driven from sources | delivered_ns, shortest_ns, pulse_ratio |
| write_pulse | the column behind the real control alone, one run | delivered_ns, written |
| margins | one bitcell, one mismatch sample a run | rsnm_mv, wm_mv |
| sa_offset | the sense amplifier behind a mux gate, one mismatch sample a run | offset_mv |
| strike | the bitcell in a 16-cell column, 10 devices x 2 states, each twin the size of its device | held and each case's excursion |
| access_strike | ctrl, replica, rowdec, prech_wd, colmux and sense_amp with the local gates, the accessed and a held column of 16 extracted cells, and row 0 whole in groups 0 and 1; 36 strike cases in every phase of a read and a write (doc/strike_bitline_low.md) | held per group, each case's excursion, flip level, lowest held and read-column bitlines, the written column's windows, cpu_s |
| qcrit | the bitcell | qcrit_fc, least of both nodes in both states |
| standby | array16, idle, every bitline, GWL, GWLB and GSB port on a source of its own | i_ua (VDD and every port counted), i_gates_na (the GWL, GWLB and GSB sources), and ig_pd_na from a kit device of the pull-down's size |
| node_cap | the bitcell in hold | C_Q, C_X and their ratio for both stacks |
| separation | the bitcell's GDS and simulated netlist (command bench) | each stack's separation, stacks, separation_um |
| setup | the control's input latch against the clock edge | setup_ns, hold_ns, by bisection |
| powerup_ramp | sram256 with the extracted array, supply ramped from 0 V in 200 ns with no initial condition, two idle cycles, two writes and two reads | wl_max_pct, bl_min_pct and pulse_max_pct before the first edge, idle_ns, good_reads, cpu_seconds |
| powerup_read_start, powerup_write_start | the same, supply up, with only the access pulse flop forced open and the WE latch forced to 0 or 1 | the same, pulse_open_ns, and for the write start wdone_lead_ns |
| model | block simulations of the read path, the cell's margins and its node capacitance, then the model's equations (command bench) | t_access_ns and its terms, sigma and failure probability against supply, C_Q, C_X, qcrit_fc |
| bist | march_bist in Icarus against a behavioural model of the macro, fault-free, with planted memory faults, and from reset (command bench) | failures, addresses, unknown_outputs |
| flow | march_bist through the kit's stock OpenROAD flow, then its slack at the slow and fast Liberty corners with a 5% derate (command bench) | violations, period_ns, derate_pct, setup and hold slack |

The macro bench writes the checkerboard on the 16 diagonal addresses and reads it in rising order, then writes the inverse and reads it in falling order. DOUT starts opposite to the first read, and a read counts only with a single DOUT edge of its own, in the right direction, in its own cycle. Every other cell starts opposite to the diagonal cell of its column. Row 5, column 10 and row 10, column 5 are then written opposite to their start state and read, so a row and column address mix-up shows. The clock is held high for 40 ns in the second of those writes, and every bitline must stay precharged from one period after that edge until the clock falls. All 256 cells are compared with the expected pattern at the end.

## Documents

- doc/datasheet.md: every figure of the macro with its source and run, and its main curves.
- doc/design_review.rst: the review findings, their fixes and the run that covers each.
- doc/crossings.md: the range crossings, with every figure.
- doc/strike_bitline_low.md: the strike cases while a read or a write holds a bitline low, and the cells exposed.
- doc/notes/: design failures met on the way, with cause and fix.
