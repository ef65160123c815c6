# Energy over the limit once the wordline was divided

## Failure

The first macro run with the divided wordline (`signoff sim signoff/sram256.toml macro --corner tt`, commit 33bc5d4, extracted array, schematic periphery) read and wrote every cell right, but missed the energy row: 1.575 pJ a write and 1.529 pJ a read at tt, 1.2 V, 27 C, against the locked 1.5 pJ. The first-cut design gave 1.348 and 1.351.

## Cause

A copy of the macro top with a supply of its own for each block, over four writes and four reads of the diagonal (the same stimulus as the macro bench, at tt), gave per block, in pJ:

| block | first cut (commit 5621901), write / read | commit 33bc5d4, write / read |
|---|---|---|
| ctrl | 0.550 / 0.458 | 0.551 / 0.451 |
| replica | 0.223 / 0.230 | 0.245 / 0.246 |
| rowdec | 0.159 / 0.140 | 0.243 / 0.221 |
| prech_wd | 0.376 / 0.315 | 0.381 / 0.252 |
| colmux | 0.054 / 0.042 | 0.187 / 0.171 |
| sense_amp | 0.003 / 0.139 | 0.002 / 0.140 |
| total (array included) | 1.373 / 1.325 | 1.615 / 1.480 |

- rowdec swings GWLB as well as GWL, with wider drivers, about 80 fJ more.
- colmux drives the group selects (about 30 fF each), the group enables and the mux latch, and its lower predecode lines now carry their estimated wire, which the first cut left out.
- prech_wd decoded the column address a second time, on a second set of the same long lines, about 60 fJ an address change. The closed groups' bitlines no longer swing, but the three held cells of the open group draw their read current while the local wordline is open.
- The replica fired in every access, writes included, though a write ends on its own timer: 0.245 pJ a write for nothing.

## Fix

- The replica's row gate copy takes WE's complement on one of its predecode inputs, so the replica wordline rises in reads only. In a read the input is static, and the replica's timing is that of before.
- prech_wd takes colmux's lower predecode lines (LOWB0 to LOWB3), which run past both blocks, in place of a decoder of its own, and keeps only the short group predecode.

The split over the same stimulus then gave 1.313 pJ a write and 1.442 pJ a read, and the macro bench at tt (commit aefac8e) 1.273 pJ a write and 1.480 pJ a read. The row holds with 20 fJ to spare on reads. The design's aim of 1.35 pJ is missed on reads and listed in signoff/pending.
