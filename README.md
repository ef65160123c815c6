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

## Results

Every figure below comes from the `.ci/run` of commit 9314c41 on a clean clone (2026-12-24), unless the row says otherwise. All three configurations ended SIGNOFF PASS, with every planted fault caught. The benches simulate the extracted cell and array with the periphery as schematic, and the source column names what was simulated. Mismatch rows take 200 fixed-seed samples. doc/datasheet.md holds every figure at every corner, and doc/results.md the rest of this run's figures.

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

## Getting started

The project needs ngspice, the IHP SG13G2 kit ($PDK_ROOT), `signoff`, Icarus Verilog, Yosys, OpenROAD and OpenROAD-flow-scripts ($FLOW_HOME) on the machine, and python3 with venv. `signoff` is the project's sign-off tool: it runs every bench of a configuration at the corners of its locked limits (signoff/NAME.limits.toml) and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. Rows not met yet are listed in signoff/pending with the best figure and the reason, and the run then ends SIGNOFF OPEN.

From the project's root on a fresh machine:

```
make setup                              # build/venv with numpy, scipy, pytest and klayout
export PATH=$PWD/build/venv/bin:$PATH
make signoff                            # the main job, about 100 minutes on 8 cores
make test                               # the tests of the project's own measurement code, about 10 s
```

`make signoff` draws the cell and the array (`make layout`), writes the generated decks, and runs every configuration in signoff/ side by side. It prints each configuration's last line as it ends, with its log (build/logs/NAME.log), then every log in turn, and exits with a failure if any configuration failed. CI (`.ci/run`) checks the tools, runs `make setup`, `make test` and `make signoff`, and prints signoff/pending.

While designing, `make sim BENCH=macro CORNER=tt` runs one bench at one corner. `make datasheet RUN_NAME="..."` fills doc/datasheet.md from a finished run's values (copied to tests/cases/datasheet_values.csv, which a test holds the datasheet to) and redraws its curves with matplotlib, which CI doesn't install. `make min-period`, `make strike-bitline-low`, `make strike-access-crossing`, `make powerup-corners` and `make crossings` run outside CI and gate nothing. Their results are in doc/timing.md, doc/strike_bitline_low.md, doc/design.md and doc/crossings.md.

## Deliverables

| view | state |
|---|---|
| schematic of every block (cells/*.spice) | exists |
| bitcell and array16 with local gates: layout scripts, DRC, LVS and extraction | exists, drawn and extracted |
| datasheet (doc/datasheet.md) | exists, periphery figures from schematic |
| Python model of access, failure and upset (model/) | exists |
| March C- self-test RTL (rtl/march_bist.sv) and its flow run | exists |
| drawn periphery (ctrl, rowdec, prech_wd, colmux, sense_amp, replica) | not yet |
| macro GDS, LEF | not yet |
| Liberty | not yet (the lock sets no Liberty for sram256) |
| Verilog model of the macro | not yet |
| CDL netlist of the macro | not yet |

The macro can't be placed until the periphery is drawn, and its integrator's figures (doc/timing.md) come from the schematic periphery.

## Documents

- doc/datasheet.md: every figure of the macro with its source and run, and its main curves.
- doc/timing.md: the integrator's timing, the shortest clock period and the runs behind it.
- doc/design.md: operation, power-up, blocks, layout, configurations, benches and planted faults.
- doc/results.md: the rest of the figures of the run above, the model, the self-test, charge sharing and strikes during an access.
- doc/simulation_cost.md: the ngspice CPU of every bench.
- doc/design_review.rst: the review findings, their fixes and the run that covers each.
- doc/crossings.md and doc/strike_bitline_low.md: runs outside CI.
- doc/notes/: design failures met on the way, with cause and fix.
