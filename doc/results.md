# Results in detail

The figures below come from the same run as the results table of the README (the `.ci/run` of commit 8bf6159 on a clean clone), unless a paragraph names another.

## Macro and blocks

The macro bench's own checks of the design review hold at every corner in the same run: no DOUT edge in any write, no disturbed cell of the 256, both reads with row and column apart, the written cell at least 652 mV the right way when its local wordline closes (sf), no unselected or closed local wordline above 1.27% of vdd (sf), and every bitline above 99.99% of vdd with the clock held high after a write. The write pulse is 1.39 times the shortest pulse that writes at sf and 1.53 times at ss, so the binding ratio of 1 holds and the design's target of 2 (the stretch row write_pulse_margin) is missed at those two corners. The shortest pulse is taken on two nominal extracted cells driven by the delivered column's bitlines and local wordline, played back with the wordline's fall moved earlier, with the top's wire on every net that the bench shares with it (doc/notes/write-pulse-wire.md).

| write_time | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| delivered pulse (ns) | 1.15 | 1.63 | 1.03 | 1.23 | 2.11 |
| shortest pulse that writes (ns) | 0.45 | 1.06 | 0.31 | 0.88 | 0.65 |
| ratio | 2.56 | 1.53 | 3.28 | 1.39 | 3.24 |

The local wordline opens about 0.1 ns (ff) to 0.25 ns (ss) later after WLEN than the first cut's wordline, because its pull-up passes GWL only once GWL is a threshold above it (doc/notes/rowdec-local-wordline-lag.md). The write timer's long NMOS is 8 um, and the read's wordline closes through WLEN's NMOS at twice an inv_2's and colmux's close devices at twice their former width (doc/notes/energy-step-limit.md). The written cell completes its write after its local wordline closes on the cell without mismatch; no timed write was run on cells with mismatch.

signoff/bitcell.toml and signoff/array16.toml ended SIGNOFF PASS in the same run: zero DRC errors in the kit's deck, LVS matched (10 devices and 5 ports for the cell, 2,752 devices and 70 ports for the array with its local gates), strike 20 of 20 at every corner on the extracted cell, standby 0.916 uA at ff on the extracted array, the array within its area, and both planted layout faults caught. The four planted faults of signoff/sram256.toml were caught too.

At the five range crossings that no corner holds (`make crossings`, doc/crossings.md, extracted cell and array, before the read timer, the access-phase and power-up benches and the divided wordline) every read, strike case and review check holds, read access is at most 3.33 ns (ss, 1.0 V, 125 C), and the write pulse is at least 2.24 times the shortest. Energy at 1.32 V reaches 1.64 pJ, outside the row's condition of 1.2 V.

## Model

model/ sums the read access as t_clk→WL + t_WL→SAE + t_SAE→DOUT from decks that each hold one block with its load, driven by an edge shaped like its driver's: ctrl (clock to WLEN), rowdec (WLEN to the global wordline with the drawn row's wire and four local gates), the local gate (global to local wordline with four extracted cells), colmux, the replica and the sense amplifier. No deck holds the read path whole. t_WL→SAE is the replica's path from WLEN less the wordline's: the replica wordline's delay, the replica bitline's fall to the detector's trip point as the integral of C_RBL dV over the two replica cells' read current swept against the bitline voltage, and the detector's delay from a ramp at that slope. The decks of ctrl and the replica take the WLEN and SAE wire from the macro top. At tt the terms are 0.726 ns to WLEN, 0.248 to the global and 0.177 to the local wordline, 0.319 to the replica wordline, 0.202 for the replica bitline's fall and 0.174 for the detector, so t_WL→SAE is 0.269 ns, and 0.293 ns from SAE to DOUT. In the same run the model reads 5.5 to 7.4% short of the macro bench at every corner (model against extracted array and schematic periphery), and the replica term is 0.92 to 1.02 of the replica deck's own simulated time from its wordline to SAE, against the goal of 0.85 to 1.15 (doc/notes/model-access.md). The old check, C_RBL·V_trip/(k·I_cell) against the path deck's t_WL→SAE, read 0.43 to 0.47 because it left out the detector and the replica wordline, and took the cells' current at vdd, which falls from 55 uA to 49 uA a cell at the trip point (tt).

The failure probability of one cell is Φ(-μ/σ), with μ from the nominal extracted cell at supplies from 0.2 to 1.32 V and σ from every extracted device's sensitivity to the kit's four mismatch terms. At 1.0 V and tt it is about 10^-58 for a read and 10^-78 for a write, and the model puts a few of the 256 cells at risk only at 0.2 V, where the controller's bench plants the map that it draws (tests/cases/failmap_low_supply.txt). Upset takes C_Q and C_X from the model's own small-signal run, and Q_crit as C_Q times the swing to the opposite inverter's trip point plus the restoring current over the flip time. That gives 5.1 to 6.7 fC in the same run, 6 to 20% below the qcrit bench, and 5.6% below it at ss (doc/notes/model-upset.md).

## Self-test

rtl/march_bist.sv runs March C- (mode 0, 2,560 operations) or March SS (mode 1, 5,632 operations) over all 256 addresses, one operation a cycle. mode is sampled at the edge that takes start. The controller launches RA, CA, WE and DIN from the falling edge and compares DOUT at the edge after each read. pass rises with done only when every read of the run was right, and is low from reset and throughout a run. Its bench (benches/bist.py, tb/) checks both exact sequences fault-free and plants 42 fault cases in each mode: stuck-at, transition, a deceptive read-disturb, inversion, idempotent and state coupling, three address-decoder faults, a coupling fault that only the last read sees, and the model's fault map, whole and cell by cell. Both modes flag every case except the deceptive read-disturb under March C-, a listed miss (signoff/pending, bist_march_c_deceptive) that March SS catches. Through the kit's stock OpenROAD flow the controller has 275 cells besides fill, and the flow bench took 2.4 minutes (flow bench on the RTL of 075a33f, doc/notes/flow-controller.md). The kit's slow Liberty is at 1.08 V, so the controller's timing at the macro's 1.0 V floor is not signed off.

## Charge sharing

C_Q and C_X of the extracted cell, from the node_cap bench in the `.ci/run` of f0050e3, the same values as in that of 17b08bb (1 GHz small signal in hold, the side with the lesser ratio, extracted cell):

| stack | C_Q (fF) | C_X (fF) | C_Q/C_X | range over the five corners |
|---|---|---|---|---|
| NMOS (q and xn, q stored 1) | 4.85 | 1.30 | 3.73 | 3.71 to 3.76 |
| PMOS (q and xp, q stored 0) | 4.16 | 0.76 | 5.48 | 5.12 to 5.60 |

The schematic's ratios were 3.9 and 8.1 (first cut with estimated wire loads, 1 MHz, doc/notes/bitcell-design.md). The drawn cell's storage nodes and middle nodes both carry more wire than estimated, and its PMOS heads are twice the estimated diffusion, so the PMOS ratio fell most. At 1 MHz the extracted cell gave 3.71 and 6.08 at tt (an earlier node_cap run of 2026-12-23, before the bench moved to 1 GHz). A struck N2 then leaves q at about C_Q/(C_Q + C_X) = 79% of vdd before the on stack restores it (the model's 78.8% at tt in the same run).

## Strike during an access

An access opens four cells, one group's local wordline, and turns only the addressed column's precharge off. The access-phase strike bench (benches/access_strike.sp, extracted cell, schematic periphery) strikes cells in every phase of a read and a write: cells in another row of the held, read and written columns from the moment their bitline falls through the flip level, the cells that the open wordline holds in the read condition from its rise, a closed group's cell and another row's local gate. In the same run, as in those of 62b04d3 and 9314c41, every case outside the written column held at every corner: 4 of 4 in the held and read columns in reads and writes, 6 of 6 for the read cell and for the held cells in reads and writes, and the closed group's and the local gate's case. The held bitlines stayed at 86.8% of vdd or more (fs) and the read column's at least 116 mV above the flip level (ss).

The written column keeps its window: the write driver holds one of its bitlines at 0 V, and a struck access device beside a stored 1 in another row writes that cell, 2 of 4 cases at every corner. A cell's access devices are single, so no periphery can close it. Before the wordline was divided, a read lost 2 of 4 half-selected cases at every corner with the strike timed by the flip level (commit 29df412). doc/strike_bitline_low.md has the bench, every figure before and after, and the windows.
