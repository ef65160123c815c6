# Macro: energy per access over 1.5 pJ

## Failure

The first cut took 1.94 pJ per write cycle and 1.72 pJ per read cycle in the macro bench at tt (1.2 V, 27 C, schematic), against the specification's 1.5 pJ and the design's first budget of 1.0 pJ, which no row holds (the design's present aim of 1.35 pJ is energy_aim in signoff/pending).

## Where it went

We split the supplies of a private copy of the macro deck by block, and the control's supply by group, on a short pattern of four writes and four reads on the diagonal (tt, schematic, plain ngspice run, not a signoff bench). Figures are the mean of the last three cycles of each kind.

| part | first cut, write | first cut, read | now, write | now, read |
|---|---|---|---|---|
| ctrl: input flops, then latches | 0.33 | 0.31 | 0.08 | 0.06 |
| ctrl: clock buffer | 0.08 | 0.08 | 0.02 | 0.02 |
| ctrl: access pulse flop | 0.09 | 0.09 | 0.08 | 0.09 |
| ctrl: write timer and its enable | 0.32 | 0.00 | 0.06 | 0.00 |
| ctrl: WLEN gates and driver | 0.13 | 0.13 | 0.13 | 0.12 |
| ctrl: PREB buffer | 0.11 | 0.11 | 0.06 | 0.06 |
| ctrl: address path copy | 0.06 | 0.06 | 0.04 | 0.04 |
| ctrl: end of pulse | 0.07 | 0.07 | 0.06 | 0.05 |
| prech_wd: bitline and data-line restore | 0.41 | 0.36 | 0.40 | 0.35 |
| replica | 0.17 | 0.18 | 0.17 | 0.18 |
| sense amplifier | 0.00 | 0.15 | 0.00 | 0.14 |
| rowdec | 0.09 | 0.09 | 0.10 | 0.09 |
| colmux | 0.03 | 0.03 | 0.05 | 0.03 |
| whole macro | 1.90 | 1.65 | 1.24 | 1.21 |

Causes:
- Each of the eleven kit flops clocks two internal inverters and its master and slave every cycle, whether its data changes or not.
- The four delay-cell stages of the write timer switch slowly by design, so the next gate of each stage conducts through most of its edge.
- The kit gates of the control are sized for general use (0.74 and 1.12 um at least), about twice what their loads need.

The half-selected bitlines are not a cause that a shorter pulse can remove. A cell discharges its bitline from 1.2 V to about 0.26 V by the time SAE fires in a read, 0.33 ns after the wordline, and to 0 V before the wordline closes, in reads and writes alike. Their restore (about 0.30 pJ of the prech_wd figure) is set by the bitline capacitance and the cell current.

## Fix

- The ten input flops are static latches that share one pair of open signals. They are open while the clock is low and no access pulse is open, close at the rising edge and stay closed until the access has ended. The access pulse flop stays a kit flop.
- The write timer is three dynamic stages that are reset while wpulse is low and move once in a write. No stage has a device fighting it, so the timer draws no through-current. The first stage is limited by a 5.5 um long NMOS and the second by a 0.5 um long PMOS. Their lengths put the delivered wordline at 2.37 times the shortest pulse that writes at sf, where that ratio is least (it was 4.8).
- WEN is the AND of WLEN and WEQ, so the write driver holds the data line for the whole wordline pulse. The short pulse made the old WEN, which ended on the timer, a failure at sf (see the note "Control: write driver released before the wordline").
- The address path copy keeps its delay at half the widths and half the load.
- The end of pulse logic, the timer's AND and the write timer are transistors at the sizes their loads need. PREB is driven by a buf_2 and WLEN by an inv_2.
- The bitline precharge devices are 0.3 um (restore to 90% in 0.55 ns at ss) and the equalizers 0.15 um. The replica's copies follow.

The replica wordline still rises in writes. It cannot be gated there from the replica, whose only inputs are WLEN and PREB, and no write signal reaches it. The control uses SAE only through weq_b in the a22oi of the stop signal, the end of pulse selects wdone in writes, and the sense amplifier gates its clock with WEQ, so gating the replica wordline with WEQ would be safe once the replica has that input. It would save about 0.15 pJ a write.

## Attempts

Every figure is the macro bench at tt (1.2 V, 27 C, schematic), `signoff sim signoff/sram256.toml macro --corner tt`, with the pulse ratios from `signoff sim signoff/sram256.toml write_time --corner C`.

| attempt | change | write | read | least pulse ratio |
|---|---|---|---|---|
| first cut | | 1.94 pJ | 1.72 pJ | 4.82 (sf) |
| 1 | all of the fix above | 1.245 pJ | 1.266 pJ | 2.37 (sf) |

On the extracted array, with the replica's wordline, bitline and data-line loads set to the drawn array's, the macro bench at tt gave 1.318 pJ a write and 1.323 pJ a read (`.ci/run` on a clean clone, 2026-12-23, extracted cell and array, schematic periphery). The extracted wordline carries 37.5 fF of wire against the 11.5 fF estimate, while a column's bitline carries 7.9 fF against 9.6 fF.

## Corners of attempt 1

Each row is one run of `signoff sim signoff/sram256.toml macro --corner C` and one of `signoff sim signoff/sram256.toml write_time --corner C`, on the schematic. Every corner read 32 of 32 and both reads with row and column apart, with no disturbed cell and no DOUT edge in a write.

| corner | read access | split at SAE | energy, write / read | written cell at close | highest unselected wordline | lowest idle bitline | delivered / shortest pulse | pulse ratio |
|---|---|---|---|---|---|---|---|---|
| tt | 1.56 ns | 235 mV | 1.245 / 1.266 pJ | 1164 mV | 0.72% | 100% | 1.00 / 0.287 ns | 3.49 |
| ss | 3.42 ns | 205 mV | 0.840 / 0.855 pJ | 977 mV | 0.57% | 100% | 1.55 / 0.573 ns | 2.70 |
| ff | 1.14 ns | 236 mV | 1.644 / 1.663 pJ | 1262 mV | 1.01% | 99.99% | 0.89 / 0.225 ns | 3.94 |
| sf | 2.61 ns | 191 mV | 0.853 / 0.860 pJ | 958 mV | 0.81% | 100% | 1.19 / 0.502 ns | 2.37 |
| fs | 2.37 ns | 203 mV | 0.877 / 0.891 pJ | 978 mV | 0.68% | 99.99% | 1.75 / 0.379 ns | 4.62 |

## What remains

The first budget of 1.0 pJ is not met. Blocks outside the control take about 0.8 pJ of a read by themselves: the bitline and data-line restore 0.35, the replica 0.18, the sense amplifier and DOUT 0.14, the row decoder 0.09 and the column mux 0.03. With WLEN's own load (about 0.08 pJ) and the PREB load, the floor of this architecture is near 1.1 pJ a read on the schematic. The extracted array will add bitline capacitance to the largest of these.
