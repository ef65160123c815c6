# Strike while a bitline is held low

The specification asks for no upset with the bitlines precharged, and the strike rows hold that at every corner. An access turns precharge off for as long as it lasts, and the wordline opens the accessed row's cell in all 16 columns. Every bitline that such a cell, or the write driver, pulls low leaves the other 15 cells of its column with only their off access device between a stored 1 on that side and the low bitline. A strike on that access device then joins the two, with no stacked device in the path, and can write the cell.

## Which cells are exposed

In every access, read or write, three kinds of column have a low bitline:

| column | bitline | exposed cells |
|---|---|---|
| half-selected (the 15 columns not addressed) | the side where the accessed row's cell stores 0, drained to about 0 V within 0.2 to 0.6 ns of the wordline, since no data line hangs on it | the 15 other cells of each column that store 1 on that side: up to 225 cells |
| written | the side of the written 0, held at 0 V by the write driver from before the wordline rises | the 15 other cells that store 1 on that side |
| read | the side of the read 0, which falls only by the split until SAE, and then to 40 to 175 mV once the mux has closed while the wordline is still open (doc/notes/read-column-bitline-low.md) | the 15 other cells that store 1 on that side |

Only a strike on the access device beside the stored 1 can write the cell. The access device beside a stored 0 holds in every case, with the storage node moved by at most 214 mV (ff). Idle cycles have no such window, since precharge is on whenever no access pulse is open.

## Bench

benches/access_strike.sp holds the real ctrl, replica, rowdec, prech_wd, colmux and sense_amp, driven by a clock and inputs through 1 kOhm with 0.1 ns edges, as the write_time bench does. Column 0 is the accessed column and column 1 a half-selected one, each with 16 extracted cells. Row 0, the accessed row, is whole, so the wordline carries the drawn row's gates and wire. Bitlines 2 to 15 hold only that row's cell and are left to their precharge: with an ideal supply they reach the struck columns only through the wordline. The data lines carry the macro's 25.6 fF of wire.

- The struck cell sits in row 15 of column 0 or column 1 and stores the case's state. Every other cell stores the opposite, and so does the data written, so the accessed cell of the struck column pulls low the bitline beside the struck cell's 1 (or holds high the one beside its 0), and no cell holds the low bitline up by leakage. The struck cell's middle nodes start at their worst levels.
- The strike is a twin of the access device (0.2/0.13 um, as the extracted cell's) across it, on for 1 ns with 20 ps edges. A run with no strike comes first for each access and state, and the strike's gate rises where the exposed bitline of that run falls through vdd/2 (at the wordline's rise where it stays above), so the strike covers the first nanosecond of the exposure.
- The flip level is the bitline level at which a lone cell, with its access twin held on, flips (qb overtakes q) while its bitline falls from vdd to 0 in 800 ns with the macro idle. It is resolved to about 5 mV.
- A window is the time that the exposed bitline spends below vdd/2 or below the flip level, the larger of the BL and BLB sides.
- The groups are read_half and write_half (either access device of the struck cell in column 1, both states, while row 0 of column 0 is read or written), write_column and read_column (the same in column 0), four cases each. A case is held when q and qb are more than vdd/2 apart at 10 ns, 3.5 ns or more after the strike.

The bench runs at reltol 1e-3, as write_time does, with KLU and a 100 ps step (doc/notes/access_strike-bench.md). benches/access_strike_check.py voids a run whose log holds any ngspice error or warning, or lacks a figure.

## Runs

Every figure below comes from `signoff sim signoff/sram256.toml access_strike --corner C --out build/dev/final_C` on commit b0b6ad8, and the crossing from `make strike-access-crossing` on the same commit, on 2026-12-23. The cell is the extracted cell (Magic, capacitance), and the periphery is schematic with estimated junctions and wire loads. These runs came before the read timer in ctrl, which leaves a normal read's timing as it was and closes WLEN about 15 ps later in a write. The datasheet's access-phase table comes from the `.ci/run` named there, with the read timer.

| corner | read_half | write_half | write_column | read_column | flip level (mV) | lowest half-selected bitline, read / write (mV) | lowest read-column bitline (mV) |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 2 | 2 | 2 | 4 | 411 | -33 / -32 | 98 |
| ss, 1.0 V, -40 C | 4 | 4 | 2 | 4 | 229 | -29 / -29 | 40 |
| ff, 1.32 V, 125 C | 2 | 2 | 2 | 4 | 421 | -29 / -32 | 173 |
| sf, 1.0 V, -40 C | 4 | 4 | 2 | 4 | 238 | -28 / -27 | 88 |
| fs, 1.0 V, 125 C | 2 | 2 | 2 | 4 | 338 | -24 / -25 | 81 |
| ff, 1.0 V, 125 C | 2 | 2 | 2 | 4 | 338 | -23 / -23 | 119 |

The held counts are of 4 cases. In every group that loses 2, the lost cases are exactly the access device beside the stored 1 in both states, and their storage node went to the other rail. The half-selected bitlines dip below 0 V when the wordline falls, by coupling.

Exposure windows in ns, below vdd/2 and below the flip level:

| corner | read, half-selected | read, read column | write, half-selected | write, written column |
|---|---|---|---|---|
| tt | 1.11 / 1.02 | 0.77 / 0.60 | 1.21 / 1.12 | 1.46 / 1.39 |
| ss | 2.41 / 2.07 | 1.71 / 1.22 | 2.03 / 1.69 | 2.53 / 2.29 |
| ff | 0.81 / 0.73 | 0.50 / 0.38 | 1.01 / 0.93 | 1.19 / 1.12 |
| sf | 1.80 / 1.54 | 1.15 / 0.85 | 1.54 / 1.28 | 1.87 / 1.69 |
| fs | 1.76 / 1.61 | 1.27 / 0.96 | 2.17 / 2.03 | 2.55 / 2.43 |
| ff, 1.0 V, 125 C | 1.31 / 1.19 | 0.83 / 0.65 | 1.56 / 1.44 | 1.82 / 1.72 |

Reads expose for longer than writes at ss and sf, since a read ends only after SADONE. The written column's window is the write wordline pulse plus the restore, and it begins before the wordline, as soon as WLEN opens the mux.

Largest excursion of a case that held (mV):

| corner | read_half, write_half | read_column |
|---|---|---|
| tt | 148 | 608 |
| ss | 849 | 354 |
| ff | 210 | 666 |
| sf | 839 | 241 |
| fs | 137 | 597 |
| ff, 1.0 V, 125 C | 147 | 487 |

At ss and sf the half-selected cells hold although their bitline stays below the flip level for up to 2.07 ns: q is pulled to about 0.15 V and recovers once the 1 ns strike ends. We take it that qb has not risen far enough through its slow PMOS stack by then. These are the cases of least margin, and a longer strike would write them.

## Cost

ngspice's own analysis time over the bench's 21 runs (one flip-level run, four no-strike runs, 16 cases), from each run's `rusage`, on this machine (8 cores) with up to four other simulations beside it:

| corner | tt | ss | ff | sf | fs | ff, 1.0 V, 125 C |
|---|---|---|---|---|---|---|
| CPU seconds | 188.8 | 155.8 | 183.2 | 183.0 | 200.8 | 210.8 |
| wall minutes | 4.2 | 3.6 | 4.2 | 4.1 | 4.6 | 4.7 (with `make layout`) |

The bench's time-out is 20 minutes, twice its slowest corner on a machine twice as slow.

## Earlier run

The strike bench with BL held at 0 V through a write driver (`make strike-bitline-low`, `signoff sim signoff/sram256.toml strike --corner C --at bl_low=1`, extracted cell, 2026-12-23) held 19 of 20 cases at tt and fs. The access device beside the stored 1 (q, state 1) wrote the cell (1219 mV at tt, 1023 mV at fs), and every other case held (worst 153.5 mV at tt, 139.8 mV at fs, the access device beside the stored 0). It holds one column with sources in place of the control, so it gives no window.
