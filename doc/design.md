# sram256 design

## Operation

Every bitline, the data lines and the replica bitline are precharged whenever no access pulse is open, whatever the clock level. The input latches are open while the clock is low and no access pulse is open. The rising clock edge closes them and sets the access pulse flop, and they stay closed until the access has ended. WLEN opens after a copy of the slowest address path (predecoder and line driver), so no wordline or column opens on the old address.

The wordline is divided. rowdec drives a global wordline GWL and its complement GWLB for each row, and colmux drives a group select complement GSB for each group of four adjacent columns. A local gate for each row and group (cells/wl_gate.spice) raises the local wordline of its four cells only while GWL is high and GSB is low, so an access opens four cells: the addressed cell and three held cells. Only the addressed column's precharge turns off in an access. The other three columns of the open group keep theirs on, so their accessed cells sit in the read condition with the bitline held above 85% of vdd, and the twelve columns of the closed groups stay precharged with their cells closed. The local gate's pull-up takes its source from GWL, so in every other row a struck pull-up meets 0 V.

- Read: the selected local wordline and the replica's rise together, since the replica wordline passes through a copy of the local gate with a group's load. The replica is a half-size copy of four cells on a full column: two cells on half a column's bitline and data-line load, behind half-width drivers. Its cells discharge the replica bitline, and its detector raises SAE, which closes the replica's own wordline at once and so stops the replica's discharge near the trip point. SAE closes WLEN and clocks the StrongARM latch, which is gated off in writes. The latch raises SADONE once it has resolved, and only then does precharge return, so SAE can't fall before the decision. An SR latch holds DOUT. The column mux opens with WLEN and stays open until the access pulse ends, after every local wordline is off, so the read column never drains alone. An NMOS clamp on every bitline of the groups not being written stops a bitline near vdd - Vtn, above the level at which a struck access device writes a cell (doc/notes/prech_wd-read-column-clamp.md).
- Write: the write driver pulls DL or DLB low through the selected transmission gate for as long as WLEN is open. The pulse ends on a write timer of its own, never on the read replica: three dynamic stages, reset between writes, whose two long devices set the wordline pulse (1.39 times the shortest pulse that writes at sf, the corner where that ratio is least).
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
| replica | cells/replica.spice | half-size copy of the read path: replica global wordline, local gate closed by SAE, two cells on half a column, SAE detector |
| ctrl | cells/ctrl.spice | input latches, access pulse flop, address-path copy, write and read timers, end of pulse |
| sram256 | cells/sram256.spice | the macro top, with the estimated wire of every net between blocks (0.2 fF/um over its length) |
| march_bist | rtl/march_bist.sv | self-test controller (March C- or March SS), SystemVerilog |
| model | model/ | Python model of read access, failure probability and upset, fed by block simulations |

## Layout

The bitcell and the array are drawn by two short klayout.db scripts, and `make layout` writes build/gds/bitcell.gds and build/gds/array16.gds (no GDS is committed). The cell uses the kit's ordinary logic rules with no SRAM exemption. signoff's DRC runs the kit's KLayout deck with its front-end and back-end rules, off-grid, angle, pin, forbidden-layer and recommended rules, and the kit's maximal rule deck, and finds no error in either block. Antenna rules are not run, and density rules are not run on either block, since neither is marked for density (a block this small sits inside a macro's fill). Its pitch is 8.01 x 1.85 um (14.8 um²). The array holds the 16 x 16 cells and two strips of 4.56 um with the 64 local wordline gates, and measures 137.5 x 30.5 um. signoff's area figures are the bounding boxes, which take in the shared heads and the well's overhang (bitcell.area_um2 = 22.2 in the `.ci/run` of 17b08bb, array16.area_um2 = 4196 against the design's 4,300 in the `.ci/run` of 9314c41, drawn layout).

![bitcell](bitcell.png)

- The access device and N2 share one active strip, and N1 sits in its own strip 1.05 um away (the separation bench on the drawn cell, same run), with the middle node xn joined by a short metal1 strap. P2 and P1 sit 1.18 um apart, with the other side's P1B between them. The qb side is the q side turned by 180 degrees.
- Each pull-down is two 0.3 um fingers with the middle node in the shared centre diffusion, which keeps C_X small.
- Bitlines and the supply straps run on Metal2, the wordline and the supply rails on Metal3. The bitline contact, the VSS ends of N1 and the well and substrate ties are shared across the row edge.
- The ports and the inner nodes q, qb, xn, xp, xnb and xpb are labelled in the top cell, so benches and a layout fault's probes reach them.
- The array mirrors the cell in rows and columns, and every port of cells/array16.spice is labelled at its edge. A cell's nodes in the flat extracted array are named xr{row}c{column}_{node}, and the local wordlines lwl{row}g{group}.
- layout/wl_gate.py draws the local gate, and each strip holds the gates of the group on its left and, mirrored, of the group on its right, with the pull-ups of both in one well down its centre and a well tie at every VDD row edge. The cell's Metal3 wordline is the local wordline of its group, and a 0.21 um gap between groups 1 and 2 keeps their local wordlines apart. GWL and GWLB run on Metal4 over each row, and each GSB runs on Metal2 down its strip (doc/notes/array16-local-gates.md).

![array16](array16.png)

doc/plot_layout.py draws the two PNGs from the GDS.

## Configurations

| configuration | kind | what it judges |
|---|---|---|
| signoff/sram256.toml | models | every locked row of the macro, on the extracted cell and array with the periphery as schematic |
| signoff/bitcell.toml | analog | DRC, LVS and extraction of the drawn cell, strike at every corner on the extracted cell, and the stack separation |
| signoff/array16.toml | analog | DRC, LVS and extraction of the drawn array with its local gates, standby at ff on the extracted array, and its bounding box |

The separation bench (benches/stack_separation.py) extracts the devices of the GDS with klayout.db, finds each pair of same-type devices with one gate net and a shared inner node, checks that these four stacks are those of the netlist that the other benches simulate, and prints the least distance between the two active regions of a stack.

## Benches

| bench | holds | prints |
|---|---|---|
| macro | sram256 with the extracted array | good_reads, t_access_ns, bl_split_mv, energy_pj, disturbed_cells, dout_changes_in_writes, apart_reads, write_q_at_close_mv, wl_unselected_max_pct, idle_bl_min_pct, cost of the run |
| write_time | one column behind the real control; two nominal cells written by its bitline and wordline waves played back, the wordline's fall moved earlier by a searched cut | delivered_ns, shortest_ns, pulse_ratio |
| write_pulse | the column behind the real control alone, one run | delivered_ns, written |
| margins | one bitcell, one mismatch sample a run | rsnm_mv, wm_mv |
| sa_offset | the sense amplifier behind a mux gate, one mismatch sample a run | offset_mv |
| strike | the bitcell in a 16-cell column, 10 devices x 2 states, each twin the size of its device | held and each case's excursion |
| access_strike | ctrl, replica, rowdec, prech_wd, colmux and sense_amp with the local gates, the accessed and a held column of 16 extracted cells, and row 0 whole in groups 0 and 1; 36 strike cases in every phase of a read and a write (doc/strike_bitline_low.md) | held per group, each case's excursion, flip level, lowest held and read-column bitlines, the written column's windows, cpu_s |
| qcrit | the bitcell | qcrit_fc, least of both nodes in both states |
| standby | array16, idle, every bitline, GWL, GWLB and GSB port on a source of its own | i_ua (VDD and every port counted), i_gates_na (the GWL, GWLB and GSB sources), and ig_pd_na from a kit device of the pull-down's size |
| node_cap | the bitcell in hold | C_Q, C_X and their ratio for both stacks |
| separation | the bitcell's GDS and simulated netlist (command bench) | each stack's separation, stacks, separation_um |
| setup | the control's input latch against the clock edge, each search rerun at its result (benches/setup_measure.py reads the skew at the pins) | setup_ns, hold_ns, by bisection; pin_skew_error_ps |
| powerup_ramp | sram256 with the extracted array, supply ramped from 0 V in 200 ns with no initial condition, two idle cycles, two writes and two reads | wl_max_pct, bl_min_pct and pulse_max_pct before the first edge, idle_ns, good_reads, cpu_seconds |
| powerup_read_start, powerup_write_start | the same, supply up, with only the access pulse flop forced open and the WE latch forced to 0 or 1 | the same, pulse_open_ns, and for the write start wdone_lead_ns |
| model | one-block decks of the read path (ctrl, rowdec, the local gate, colmux, the replica, the sense amplifier, each with its load), the column's capacitance and read currents, the cell's margins and its node capacitance, then the model's equations (command bench) | t_access_ns and its terms, the replica term's ratio, sigma and failure probability against supply, the fault map's figures at 0.2 V, C_Q, C_X, qcrit_fc |
| bist | march_bist in Icarus against a behavioural model of the macro, in both modes, fault-free, with planted memory faults, and from reset (command bench) | failures, addresses, unknown_outputs, march_c_missed_deceptive, march_ss_missed_deceptive |
| flow | march_bist through the kit's stock OpenROAD flow, then its slack at the slow and fast Liberty corners with a 5% derate (command bench) | violations, period_ns, derate_pct, setup and hold slack |

The macro bench writes the checkerboard on the 16 diagonal addresses and reads it in rising order, then writes the inverse and reads it in falling order. DOUT starts opposite to the first read, and a read counts only with a single DOUT edge of its own, in the right direction, in its own cycle. Every other cell starts opposite to the diagonal cell of its column. Row 5, column 10 and row 10, column 5 are then written opposite to their start state and read, so a row and column address mix-up shows. The clock is held high for 40 ns in the second of those writes, and every bitline must stay precharged from one period after that edge until the clock falls. All 256 cells are compared with the expected pattern at the end.

## Macro deck and planted faults

The macro bench's deck `benches/macro.sp` is generated by `benches/macro_pattern.py`, which also holds the access schedule that `benches/macro_measure.py` reads. A test checks that the committed deck equals the generator's output.

The planted faults are patches in tests/faults/, each rebuilt and caught by a row:

| fault | configuration | caught by |
|---|---|---|
| stack_in_one_active: the q-side NMOS stack's middle node joined in active, one active region | bitcell | stack_separation |
| middle_node_bridge: a metal1 strap shorts xn to q | bitcell | strike (18 of 20 at every corner) |
| write_timer_short_nmos: the timer's long NMOS drawn at 0.13 um | sram256 | write_pulse_writes (the local wordline never reaches half vdd and no cell is written at any corner) |
| replica_wordline_narrow: the replica global wordline's driver PMOS at 0.16 um, not 1.6 um | sram256 | model_read_access_budget (the model's read access at ss moves from 3.76 to 4.40 ns, model bench at ss) |
| held_precharge_on_pulse: every column's held precharge takes its gate from PREB | sram256 | held_bitline_write_fs (0.05% of vdd at fs) |
| bist_element_data_copied: element ⇑(r1,w0) takes the data of ⇑(r0,w1) | sram256 | bist_failures |
