# Strike during an access

The specification asks for no upset with the bitlines precharged, and the strike rows hold that at every corner. An access turns the precharge of its column off and opens a wordline, so for the length of the access some cells see a bitline that is not held at vdd, or sit with their wordline open. This note gives the cells exposed in each phase of an access, the bench that strikes them, and its runs before and after the wordline was divided.

## Which cells are exposed

With the divided wordline an access opens the local wordline of one group of four columns. Only the addressed column's precharge turns off; the other three columns of the group stay precharged, and the twelve columns of the other groups stay precharged with their local wordlines closed.

| column | bitline during the access | cells exposed |
|---|---|---|
| written | the side of the written 0, held at 0 V by the write driver for the write pulse and until the clamp and precharge restore it | the 15 other cells that store 1 on that side, to a strike on that access device |
| read | the side of the read 0, falling by the split until SAE and then, with the mux open until the pulse ends, no lower than the clamp (vdd - Vtn) | none below the flip level: the read column's lowest bitline stays at least 100 mV above it (row read_column_margin) |
| held (the other three of the open group) | held above 85% of vdd by the held precharge against the accessed cell's read current | none: the accessed cell sits in the read condition, and the other cells' bitline stays near vdd |
| closed (the twelve of the other groups) | precharged, local wordline closed | none: the hold state of the strike row |

Only a strike on the access device beside a stored 1 can write a cell through a low bitline, since that device is the only single device between the 1 and the bitline. The written column keeps this window for every write, whatever the periphery does, because a cell's access devices are single. A stacked access device is the only structural fix, and it is not this product's cell.

Before the wordline was divided, the wordline opened the accessed row's cell in all 16 columns and the precharge of every column was off. In the 15 half-selected columns that cell drained one bitline to about 0 V, in reads and in writes, and the read column's bitline fell to 49 to 173 mV once the mux closed on WLEN, before the wordline had closed. Up to 225 cells of the half-selected columns were exposed in every access.

## Bench

benches/access_strike.sp holds the real ctrl, replica, rowdec, prech_wd, colmux and sense_amp, driven by a clock and inputs through 1 kOhm with 0.1 ns edges. Column 0 is the accessed column and column 1 a held column of the same group, each with 16 extracted cells on their local wordlines. Row 0 is whole in groups 0 and 1, so the open local wordline carries its four cells and a closed group's row 0 can be struck. Every row's local gate of group 0 and row 0's gates of the closed groups are in the deck, with the drawn array's extracted wire on the global lines and group selects.

- A strike is a twin of the struck device, of its size, across it, on for 1 ns with 20 ps edges. Unselected twins have drain and source on one node and a quiet gate.
- Cells in another row (row 15 of columns 0 and 1, both access devices, both states): the strike starts where the low bitline of the no-strike run falls through the flip level, so the strike overlaps as much of the time below it as it can. A bitline that never falls that low (held and read columns on the divided wordline) is struck across its lowest point, from 0.5 ns before it.
- Cells that the open wordline holds in the read condition (the read cell, and the accessed cell of column 1 in reads and writes): struck from the wordline's rise, where the bitline is highest and pushes hardest on the stored 0, on the access device beside the 0 and on both pull-up devices of the 0 side, both states.
- One case in a closed group: the accessed row's cell of column 4, whose local gate has its pull-up source high, struck on the access device beside its 0 from the wordline's rise in a write.
- One case on a local gate: row 15's pull-up in the open group, struck where the written column's bitline falls through the flip level, with row 15's cell of that column storing 1 beside it.
- The flip level is the bitline level at which a lone cell, with its access twin held on, flips while its bitline falls from vdd to 0 in 800 ns with the macro idle.
- A case is held when q and qb are more than vdd/2 apart at 12 ns. The latest strike, on the read column at ss, ends 3.5 ns before that.

The bench runs at reltol 1e-3 with KLU and a 100 ps step, 41 runs a corner (one flip run, four no-strike runs, 36 cases). benches/access_strike_check.py voids a run whose log holds an ngspice error or warning line, lacks a figure, prints one twice, holds a count outside its cases, or times another number of runs.

## Runs before the divided wordline

These are the first-cut design's figures with the strike timing above (`signoff sim signoff/sram256.toml access_strike --corner C`, commit 29df412, 2026-12-24, extracted cell, schematic periphery). The groups then were read_half and write_half (row 15 of a half-selected column), write_column, read_column, and the read-condition cells of the read column and of a half-selected column.

| corner | read, half-selected | write, half-selected | written column | read column | read cell, of 6 | half-selected cell in a read, of 6 | in a write, of 6 | flip level (mV) | lowest read-column bitline (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 2 | 2 | 2 | 4 | 6 | 6 | 6 | 411 | 105 |
| ss, 1.0 V, -40 C | 2 | 4 | 2 | 4 | 6 | 6 | 6 | 226 | 49 |
| ff, 1.32 V, 125 C | 2 | 2 | 2 | 4 | 6 | 6 | 6 | 421 | 173 |
| sf, 1.0 V, -40 C | 2 | 4 | 2 | 4 | 6 | 6 | 6 | 237 | 87 |
| fs, 1.0 V, 125 C | 2 | 2 | 2 | 4 | 6 | 6 | 6 | 334 | 80 |

- Timed by the flip level, a read loses 2 of 4 half-selected cases at every corner, ss and sf included, where the earlier timing (the strike from the bitline's fall through vdd/2) held 4 of 4. In writes ss and sf still hold 4 of 4, with storage-node excursions of 782 mV (ss) and 720 mV (sf).
- The lost cases are exactly the access device beside the stored 1.
- Every read-condition case held, the largest excursion 295 mV (ff, read cell, access device beside the 0).

Exposure windows in ns, below vdd/2 and below the flip level, the worse side:

| corner | read, half-selected | read, read column | write, half-selected | write, written column |
|---|---|---|---|---|
| tt | 1.12 / 1.02 | 0.78 / 0.60 | 1.23 / 1.13 | 1.48 / 1.40 |
| ss | 2.42 / 2.08 | 1.72 / 1.19 | 2.13 / 1.78 | 2.62 / 2.39 |
| ff | 0.83 / 0.74 | 0.51 / 0.38 | 1.01 / 0.92 | 1.18 / 1.11 |
| sf | 1.82 / 1.56 | 1.16 / 0.85 | 1.58 / 1.32 | 1.92 / 1.74 |
| fs | 1.77 / 1.62 | 1.28 / 0.96 | 2.16 / 2.00 | 2.54 / 2.42 |

## Runs with the divided wordline

Every figure below comes from the `.ci/run` of commit 9314c41 on a clean clone (2026-12-24), the access_strike bench at the five corners, extracted cell, schematic periphery with the drawn array's extracted wire on the global lines. doc/datasheet.md holds the same rows.

| corner | held column, read | held column, write | read column | written column | read cell, of 6 | held cell in a read, of 6 | in a write, of 6 | closed group, of 1 | local gate, of 1 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 4 | 4 | 2 | 6 | 6 | 6 | 1 | 1 |
| ss | 4 | 4 | 4 | 2 | 6 | 6 | 6 | 1 | 1 |
| ff | 4 | 4 | 4 | 2 | 6 | 6 | 6 | 1 | 1 |
| sf | 4 | 4 | 4 | 2 | 6 | 6 | 6 | 1 | 1 |
| fs | 4 | 4 | 4 | 2 | 6 | 6 | 6 | 1 | 1 |

| corner | lowest held bitline, read / write (% of vdd) | read column's lowest bitline (mV) | flip level (mV) | margin (mV) | written column below vdd/2 / below the flip level (ns) |
|---|---|---|---|---|---|
| tt | 87.8 / 87.9 | 534 | 408 | 126 | 1.34 / 1.24 |
| ss | 91.8 / 91.8 | 338 | 226 | 112 | 2.28 / 1.82 |
| ff | 88.5 / 88.3 | 700 | 422 | 278 | 1.09 / 0.97 |
| sf | 93.0 / 93.1 | 375 | 236 | 139 | 1.69 / 1.23 |
| fs | 86.8 / 86.8 | 457 | 332 | 125 | 2.33 / 2.17 |

- The only lost cases are the written column's access device beside the stored 1, in both states, at every corner; the storage node went to the other rail.
- In a held column the access device beside the stored 1 moved its storage node by at most 32 mV (ff) and the one beside the stored 0 by at most 217 mV (ff), the hold state's figure. The read column's cases moved by at most 214 mV (ff), and the read-condition cases by at most 337 mV (ff, the held cell in a write, access device beside the 0).
- The closed group's case moved by at most 218 mV (ff) and the local gate's by at most 10 mV.
- At the crossing ff, 1.0 V, 125 C, where the cell's read current is largest against a hot precharge (`make strike-access-crossing` on commit aa7a275, whose bench and cells are those of 9314c41; its check of the log then still looked for the first cut's figure name, fixed in the commit after), every case outside the written column held too, the held bitlines stayed at 89.7% of vdd, the read column 158 mV above the flip level of 335 mV, and the written column's bitline spent 1.55 ns below the flip level (554 s of analysis).
- The held and read columns' bitlines never reach the flip level, so their cases are struck across the bitline's lowest point. At ss the read column's lowest point comes 1.24 ns after the local wordline's rise.

## Cost

ngspice's own analysis time over the bench's 41 runs a corner in that `.ci/run` (8 cores, all busy): tt 840 s, ss 750 s, ff 820 s, sf 794 s, fs 741 s, 89.3 CPU-minutes in all. The first-cut bench of 21 runs took 18.4 CPU-minutes in the `.ci/run` of e3f8378. The benches whose decks and cells this work left alone (margins, sa_offset, setup, strike) took 1.6 to 2.0 times their CPU of that run, so this run's machine was about twice as slow, and the bench's cost on that machine is about 45 CPU-minutes, against the design's target of 30 (signoff/pending, access_strike_cpu). The time-out is 50 minutes, 2.7 times the slowest corner.
