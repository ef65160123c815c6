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

The macro has no reset pin. After a supply ramp from 0 V with the clock held low, it reaches idle with precharge on, every wordline low and no access pulse open. The ramp lets the simulator pick the start, so the benches also force the access pulse flop open with the WE latch at either level. An access pulse that powers up open ends on the write timer if WE was latched 1 and on the read timer if it was latched 0, since SADONE can't rise while the data lines are not precharged. From a forced open pulse the macro is idle 1.7 to 4.1 ns after the supply is up (ff to ss), and after a 200 ns ramp it is idle once the supply is within 10% of its final level, 180 ns into the ramp. Every run gives two idle cycles of 10 ns with the clock low before the first access. The slowest forced start needs less than half of one, but only two were run. CI runs the three power-up benches at ss and ff, and `make powerup-corners` ran them at tt, sf and fs on commit 599e738 (extracted array, schematic periphery). At all five corners every start left the highest wordline below 0.01% of vdd and the lowest bitline, data line and replica bitline above 99.9% in the half period before the first clock edge, and both reads after two writes were right.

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

The bitcell and the array are drawn by two short klayout.db scripts, and `make layout` writes build/gds/bitcell.gds and build/gds/array16.gds (no GDS is committed). The cell uses the kit's ordinary logic rules with no SRAM exemption. signoff's DRC runs the kit's KLayout deck with its front-end and back-end rules, off-grid, angle, pin, forbidden-layer and recommended rules, and the kit's maximal rule deck, and finds no error in either block. Antenna rules are not run, and density rules are not run on either block, since neither is marked for density (a block this small sits inside a macro's fill). Its pitch is 8.01 x 1.85 um (14.8 um²), and the array at that pitch is 128.2 x 29.6 um. signoff's area figures are the bounding boxes, which take in the shared heads and the well's overhang (bitcell.area_um2 = 22.2, array16.area_um2 = 3911, drawn layout, in the `.ci/run` of 17b08bb).

![bitcell](doc/bitcell.png)

- The access device and N2 share one active strip, and N1 sits in its own strip 1.05 um away (the separation bench on the drawn cell, same run), with the middle node xn joined by a short metal1 strap. P2 and P1 sit 1.18 um apart, with the other side's P1B between them. The qb side is the q side turned by 180 degrees.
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

Every figure below comes from the `.ci/run` of 2026-12-23 on a clean clone of commit f0050e3 (empty HOME), unless the row says otherwise. All three configurations ended SIGNOFF PASS, in 46 minutes of wall time, and a second clean-clone run of e3f8378 gave the same verdicts and values in 42.5 minutes. Its benches simulate the extracted cell and array (parasitics "c", Magic through signoff), with the periphery (ctrl, replica, rowdec, prech_wd, colmux, sense_amp) as schematic with estimated junctions and wire loads. The source column names what was simulated: the model's figures come from its own block simulations in the same run. Mismatch rows take 200 fixed-seed samples. doc/datasheet.md holds every figure at every corner.

| row | limit | result | corner | source |
|---|---|---|---|---|
| pattern read back, typical | 32 of 32 | 32 | tt | extracted array, schematic periphery |
| pattern read back, every corner | 32 of 32 | 32 at each | tt, ss, ff, sf, fs | extracted array, schematic periphery |
| read access, clock edge to DOUT | at most 8 ns | 3.63 ns | ss (tt 1.66, ff 1.22, sf 2.76, fs 2.55) | extracted array, schematic periphery |
| read access from the model | within 10% of the macro's | 3.47 ns, -4.5% | ss (tt 1.65, ff 1.21, sf 2.64, fs 2.47; at most 4.5% short) | model |
| bitline split at SAE less abs(mean) and 4 sigma of the offset | above 0 | 119 mV (split 165, offset mean -2.1, sigma 11.0) | ss | split: extracted array; offset: schematic sense amplifier |
| read SNM, mean - 4 sigma, 1.0 V | at least 50 mV | 74.2 mV | worst at ff (tt 149.9, ss 189.7, sf 190.5, fs 84.6) | extracted cell |
| wordline write margin, mean - 4 sigma, 1.0 V | at least 100 mV | 212.8 mV | worst at ss (tt 301.6, ff 410.2, sf 218.6, fs 406.9) | extracted cell |
| model sigma over the 200-run sigma, 1.0 V (project goal) | 0.8 to 1.2 | read 0.99 to 1.01, write 0.92 to 0.97 | every corner | model, extracted cell |
| device strikes held | 20 of 20 | 20 at each | tt, ss, ff, sf, fs | extracted cell |
| array standby current | at most 1 uA | 0.897 uA | ff, 1.32 V, 125 C | extracted array |
| energy per read or write | at most 1.5 pJ | 1.351 pJ (read; write 1.348) | tt, 1.2 V, 27 C | extracted array, schematic periphery |
| storage-node critical charge (stretch) | at least 2 fC | 5.65 fC (model 5.33) | ss | extracted cell; model |
| read SNM at 0.9 V, mean - 4 sigma (stretch) | at least 50 mV | 72.3 mV | worst at ff | extracted cell |
| power-up, ramp and both forced starts: highest wordline, lowest bitline, data line or replica bitline before the first edge, good reads | at most 10%, at least 90% of vdd, 2 of 2 | at most 0.003%, at least 99.95%, 2 at each | ss, ff | extracted array, schematic periphery |
| access-phase strike cases held, of 4: half-selected column in a read and in a write, written column, read column (stretch) | 4 (none for the written column) | 2, 2, 2, 4 at tt, ff and fs; 4, 4, 2, 4 at ss and sf | every corner | extracted cell, schematic periphery |
| stack separation (signoff/bitcell.toml) | at least 1 um | 1.05 um (NMOS), 1.18 um (PMOS) | geometry | drawn cell |
| self-test bench: failures, addresses, unknown outputs after reset | 0, 256, 0 | 0, 256, 0 | once | RTL in Icarus |
| controller through the stock flow: violations, setup and hold slack | 0 violations, no negative slack at 10 ns and 5% derate | 0; setup 1.026 ns (slow), 1.598 (fast); hold 0.329 (slow), 0.137 (fast) | kit's slow and fast Liberty | routed |

The macro bench's own checks of the design review hold at every corner in the same run: no DOUT edge in any write, no disturbed cell of the 256, both reads with row and column apart, the written cell at least 916 mV the right way when its wordline closes (sf), no unselected wordline above 3.3% of vdd (ff), and every bitline above 99.99% of vdd with the clock held high after a write. The write pulse is 1.53 times the shortest pulse that writes at sf and 1.79 times at ss, so the binding ratio of 1 holds and the design's target of 2 (the stretch row write_pulse_margin) is missed at those two corners. The shortest pulse at sf grew from 0.50 ns on the schematic cell to 0.77 ns with the extracted cell, whose storage node carries 1.7 fF of wire against the 0.8 fF estimate, and the drawn array's wider data line (25.6 fF against 11.5 fF). The two causes were not run apart.

| write_time | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| delivered pulse (ns) | 1.01 | 1.53 | 0.89 | 1.18 | 1.76 |
| shortest pulse that writes (ns) | 0.40 | 0.85 | 0.32 | 0.77 | 0.55 |
| ratio | 2.55 | 1.79 | 2.81 | 1.53 | 3.20 |

signoff/bitcell.toml and signoff/array16.toml ended SIGNOFF PASS in the same run: zero DRC errors in the kit's deck, LVS matched (10 devices and 5 ports for the cell, 2,560 devices and 50 ports for the array), strike 20 of 20 at every corner on the extracted cell, standby 0.897 uA at ff on the extracted array, and both planted layout faults caught. The three planted faults of signoff/sram256.toml were caught too. Against the run of 17b08bb, the read timer raised the energy from 1.323 pJ, since its input and long gate switch in every access, and lengthened the write pulse by about 1%. The other figures of the table moved by less than 0.1%.

At the five range crossings that no corner holds (`make crossings`, doc/crossings.md, extracted cell and array, before the read timer and the access-phase and power-up benches) every read, strike case and review check holds, read access is at most 3.33 ns (ss, 1.0 V, 125 C), and the write pulse is at least 2.24 times the shortest. Energy at 1.32 V reaches 1.64 pJ, outside the row's condition of 1.2 V.

### Model

model/ sums the read access as t_clk→WL + t_WL→SAE + t_SAE→DOUT, each term from a block simulation of today's cells at the corner (the path through ctrl, rowdec and replica with 16 extracted cells on the wordline, the column, and the sense amplifier with the split that the column's read current gives). In the `.ci/run` of f0050e3 it reads 1.0 to 4.5% short of the macro bench at every corner (model against extracted array and schematic periphery). Part of the gap at the slow corners is the macro bench's own 0.1 ns output step, which in separate runs of the model's path deck added about 0.1 ns to t_clk→WL at ss (doc/notes/model-access.md). The replica's equation, C_RBL·V_trip/(k·I_cell), gives 0.78 to 0.82 of the replica bitline's simulated fall to its trip point, and the detector's delay makes up the rest of t_WL→SAE.

The failure probability of one cell is Φ(-μ/σ), with μ from the nominal extracted cell at supplies from 0.2 to 1.32 V and σ from every extracted device's sensitivity to the kit's four mismatch terms. At 1.0 V and tt it is about 10^-58 for a read and 10^-78 for a write, and the model puts a few of the 256 cells at risk only at 0.2 V, where the controller's bench plants the map that it draws (tests/cases/failmap_low_supply.txt). Upset takes C_Q and C_X from the model's own small-signal run, and Q_crit as C_Q times the swing to the opposite inverter's trip point plus the restoring current over the flip time. That gives 5.1 to 6.7 fC, 6 to 20% below the qcrit bench, and 5.7% below it at ss (doc/notes/model-upset.md).

### Self-test

rtl/march_bist.sv runs March C- (2,560 operations) over all 256 addresses, one operation a cycle, launching RA, CA, WE and DIN from the falling edge and comparing DOUT at the edge after each read. Its bench (benches/bist.py, tb/) checks the exact sequence fault-free and plants 33 memory faults (stuck-at, transition, inversion, idempotent and state coupling, three address-decoder faults, and the model's fault map, whole and cell by cell). The controller flags each of them. Through the kit's stock OpenROAD flow it has 192 cells besides fill and takes about 1 minute (doc/notes/flow-controller.md). The kit's slow Liberty is at 1.08 V, so the controller's timing at the macro's 1.0 V floor is not signed off.

### Charge sharing

C_Q and C_X of the extracted cell, from the node_cap bench in the `.ci/run` of f0050e3, the same values as in that of 17b08bb (1 GHz small signal in hold, the side with the lesser ratio, extracted cell):

| stack | C_Q (fF) | C_X (fF) | C_Q/C_X | range over the five corners |
|---|---|---|---|---|
| NMOS (q and xn, q stored 1) | 4.85 | 1.30 | 3.73 | 3.71 to 3.76 |
| PMOS (q and xp, q stored 0) | 4.16 | 0.76 | 5.48 | 5.12 to 5.60 |

The schematic's ratios were 3.9 and 8.1 (first cut with estimated wire loads, 1 MHz, doc/notes/bitcell-design.md). The drawn cell's storage nodes and middle nodes both carry more wire than estimated, and its PMOS heads are twice the estimated diffusion, so the PMOS ratio fell most. At 1 MHz the extracted cell gave 3.71 and 6.08 at tt (an earlier node_cap run of 2026-12-23, before the bench moved to 1 GHz). A struck N2 then leaves q at about C_Q/(C_Q + C_X) = 79% of vdd before the on stack restores it (the model's 78.8% at tt in the same run).

### Strike while a bitline is low

An access turns precharge off, and the wordline opens the accessed row's cell in all 16 columns. In the 15 half-selected columns that cell drains one bitline to about 0 V, the write driver holds one bitline of the written column at 0 V, and the read column's bitline falls to 40 to 175 mV once the mux has closed while the wordline is still open (doc/notes/read-column-bitline-low.md). A strike on the access device beside a stored 1 in another row of such a column then meets the low bitline with no stacked device in the path. The access-phase strike bench (benches/access_strike.sp, extracted cell, schematic periphery, commit b0b6ad8) gives, of 4 cases a group:

| corner | half-selected, read | half-selected, write | written column | read column |
|---|---|---|---|---|
| tt, ff, fs, and ff at 1.0 V, 125 C | 2 | 2 | 2 | 4 |
| ss, sf | 4 | 4 | 2 | 4 |

The lost cases are exactly the access device beside the stored 1. The half-selected bitlines stay below vdd/2 for 0.81 to 2.41 ns of a read and 1.01 to 2.17 ns of a write, and the written column's for 1.19 to 2.55 ns. doc/strike_bitline_low.md has every window and excursion, and `make strike-access-crossing` runs the ff, 1.0 V, 125 C crossing. The planned divided wordline closes the half-selected columns (signoff's stretch rows access_strike_*, exposure_* and half_selected_bitline_min_* follow it).

## Simulation cost

The extracted array holds 3,584 devices and about 13,400 wire capacitors. The macro, write_time, standby and the model's column and read-path decks run with KLU, which gives the same Newton iterations and timepoints as Sparse and the same figures. On the macro the gain is smaller than first measured: 1.32 times at tt on an idle share of this machine (36.9 to 28.0 minutes), because device evaluation is 86% of the analysis once KLU factors the matrix (doc/notes/simulation-cost-klu.md). The first six accesses of the macro deck at tt took 245 s of analysis with Sparse on this machine against 552 s in the earlier measurement of the same stretch, but this machine is about as fast as the one behind the earlier cost table: that table's whole run at tt took 41 ms a Newton iteration, this machine's stretch 51 ms.

Every deck ends by printing ngspice's own process status, and `python3 doc/bench_cost.py build/signoff/sram256` sums its user and system time per bench. The figures below come from the `.ci/run` of f0050e3 (8 cores, nothing else running), against the earlier table from the run of 17b08bb, whose minutes came from the run folders' file times. Under the full load of CI every ngspice run takes longer than alone, by 10 to 30% on the benches measured both ways.

| configuration | bench | runs | CPU minutes, 17b08bb | CPU minutes, f0050e3 | longest run |
|---|---|---|---|---|---|
| sram256 | macro | 5 | 167.8 | 135.7 | 30.5 |
| sram256 | write_time | 5 | 19.8 | 22.5 | 5.0 |
| sram256 | model | 5 | 19.7 | 21.8 | 4.6 |
| sram256 | margins | 2,000 | 20.8 | 19.3 | under 0.1 |
| sram256 | access_strike | 5 | | 16.0 | 3.4 |
| sram256 | powerup_ramp, powerup_read_start, powerup_write_start | 6 | | 16.4 | 4.3 |
| sram256 | sa_offset | 200 | 14.3 | 13.8 | 0.1 |
| sram256 | setup | 5 | 8.0 | 10.7 | 2.3 |
| sram256 | strike | 5 | 3.8 | 4.9 | 1.1 |
| sram256 | qcrit, standby, write_pulse, node_cap | 16 | about 3 | 3.5 | 0.4 |
| sram256 | planted faults (model at ss, write_pulse at 5 corners; write_time at 5 corners before) | 6 | about 24 | 5.0 | 3.9 |
| bitcell, array16 | strike, standby, and the layout fault that reruns strike | 11 | | 10.5 | 1.1 |

access_strike prints its analysis time and the power-up benches theirs (cpu_s, cpu_seconds); their decks carry the status line from the commit after f0050e3. The whole `.ci/run` took 45.7 minutes of wall time and 290.8 CPU-minutes by its own count (bash's `times` over every process it ran, Magic, KLayout, OpenROAD and pip included). The benches added to 280 ngspice CPU-minutes, against about 290 before, 32 of them in the new benches. A second clean-clone run, of e3f8378 (whose changes are those status lines and documents), ended SIGNOFF PASS in all three configurations with every value of sram256 identical, in 42.5 minutes of wall time and 271.1 CPU-minutes. `doc/bench_cost.py` over all its run folders, faults included, gives 267 ngspice CPU-minutes, the macro 127.6 and access_strike 18.4 of them. That misses the aim of two thirds of the earlier CPU (about 193 minutes) and the 30-minute aim for the wall time (signoff/pending). Each time-out is at least twice the slowest corner on a machine half as fast (the macro's 120 minutes).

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
| replica_wordline_narrow: the replica wordline's last PMOS at 0.16 um, not 1.6 um | sram256 | model_read_access_budget (the model's read access at ss moves from 3.47 to 5.45 ns) |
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
| access_strike | ctrl, replica, rowdec, prech_wd, colmux and sense_amp with the accessed and a half-selected column of 16 extracted cells and the accessed row whole; each access device struck in both states while a read or a write holds its bitline low | held per group, each case's excursion, flip level, lowest half-selected bitline, exposure windows, cpu_s |
| qcrit | the bitcell | qcrit_fc, least of both nodes in both states |
| standby | array16, idle | i_ua, and ig_pd_na from a kit device of the pull-down's size |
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
