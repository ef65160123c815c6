# Integrator's timing

The macro latches RA[3:0], CA[3:0], WE and DIN (ten inputs) at the rising clock edge, and DOUT changes only in reads, once the sense amplifier has decided. Every figure here comes from the schematic periphery with the extracted cell and array. The macro's GDS, LEF and Liberty don't exist yet (README, Deliverables).

## Shortest clock period and high and low times

`make min-period` runs a short pattern (benches/min_period_pattern.py) at ss (1.0 V, -40 C) through `signoff sim benches/min_period.toml`, a configuration outside signoff/ that takes every block from signoff/sram256.toml, so CI never runs it. The pattern writes both data values at row 5, column 10 and row 10, column 5, reads them, writes the opposite values and reads them again, with a read of row 15, column 15 between, so that row and column change in every cycle and every read needs a DOUT edge of its own. The inputs change at the falling clock edge, as a launching flop on that edge does, so the low time is also the inputs' setup and the high time their hold. A read counts as the macro bench counts it (one DOUT edge of its own, in the right direction, settled before the period ends), and all 256 cells are compared with the expected state at the end. benches/min_period_measure.py reads the period and high time back from the run's own waveforms.

Runs of commit 211e7bd, extracted cell and array, schematic periphery, ss:

| period (ns) | high (ns) | low (ns) | good reads | disturbed cells | DOUT edges in writes | access (ns) | earliest DOUT change (ns) | result | ngspice CPU minutes |
|---|---|---|---|---|---|---|---|---|---|
| 10 | 5 | 5 | 5 of 5 | 0 | 0 | 3.76 | 3.64 | pass | 6.8 |
| 6 | 5 | 1 | 5 of 5 | 0 | 0 | 3.74 | 3.63 | pass | 5.3 |
| 6 | 3 | 3 | 5 of 5 | 0 | 0 | 3.77 | 3.62 | pass | 5.6 |
| 6 | 1 | 5 | 5 of 5 | 0 | 0 | 3.76 | 3.62 | pass | 5.4 |
| 5.5 | 2.75 | 2.75 | 3 of 5 | 1 | 0 | 3.75 | 3.67 | fail | 4.8 |
| 5 | 2.5 | 2.5 | 1 of 5 | 0 | 0 | 3.73 | 3.66 | fail | 4.2 |
| all | | | | | | | | | 32.1 |

- The shortest period that reads and writes right is 6 ns, from 6, 5.5 and 5 ns at 50% duty. At 5.5 ns a cell was disturbed and two reads failed, and at 5 ns four of five reads failed (doc/notes/macro-short-period.md).
- At 6 ns the clock may be high for as little as 1 ns and low for as little as 1 ns. Shorter high and low times were not run.
- The runs took 32.1 ngspice CPU-minutes in all, at most three at once (doc/bench_cost.py's reading of each run's own process status).

Earlier runs of the same bench on commit 0cb574e, whose pattern read a cell right after writing it at the same address, gave the same boundary (6 ns and 1 ns high or low passed, 5.5 ns disturbed a cell, 5 ns failed reads). They are superseded by the table above.

The diagram below is drawn by doc/timing_diagram.py from the waveforms of the 6 ns, 3 ns high run in the table (commit 211e7bd, schematic periphery, extracted array). It marks the inputs' setup and hold, which here are the low and high times, and each read's access. The earliest DOUT change is not marked, since DOUT moves only at the read's decision, within 0.15 ns of the access.

![timing diagram](timing_diagram.png)

## Earliest DOUT change

DOUT holds its value from one read until the next read's decision, and never changes in a write. The earliest change after a clock edge is the least time from the edge to DOUT leaving its level by 10% of vdd, over every cycle (benches/macro_measure.py, row dout_earliest_change at every corner). In the runs above it is at least 3.62 ns at ss. The macro bench's figure at every corner is in the datasheet.

## Input capacitance

benches/input_cap.sp drives each input of the control block through 1 kOhm with a 100 ps edge, the latched inputs with the clock low (latches open) and then the clock, and takes the charge that each source delivers over its rise and fall, over vdd (rows input_cap_clk and input_cap_latched at every corner). At tt the deck as committed in 211e7bd gave 1.50 fF for each latched input and 2.79 fF for CLK, in 0.38 ngspice CPU-minutes (signoff sim, schematic control).

## Leakage

benches/macro_idle.sp holds the whole macro (extracted array, schematic periphery) idle with the clock and every input low, started by initial condition, and takes the mean supply current from 30 to 40 ns of a transient (row macro_leakage at ff). At ff (1.32 V, 125 C) the deck as committed in 211e7bd gave 3.72 uA, against the array's 0.916 uA in the standby row, in 1.0 ngspice CPU-minute; the current still fell 1.5% between the two halves of the last 20 ns (row macro_leakage_drift).
