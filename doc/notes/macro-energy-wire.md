# Energy over the limit once every wire was counted

## Failure

The macro top carried wire only on DL and DLB. PREB and WLEN, which rise and fall in every access and run the array's 137.5 um to the 16 precharge columns and colmux's four group gates, carried none, and neither did CAQ, RAQ, WEN, WEQ, DINQ, SAE, SADONE, GSB or the bitlines' run past prech_wd. With every net between blocks given 0.2 fF/um over its length (cells/sram256.spice), the macro bench at tt (`signoff sim signoff/sram256.toml macro --corner tt`, extracted array, schematic periphery, commit 86bd579) gave 1.628 pJ a read and 1.423 pJ a write, against the locked 1.5 pJ. Without the wire the same bench gave 1.480 and 1.273.

## Cause

A copy of the macro top with a supply of its own for each block, over eight writes and eight reads of the diagonal at tt (plain ngspice runs, extracted array), gave for a read, in pJ: ctrl 0.554, replica 0.257, rowdec 0.218, prech_wd 0.226, colmux 0.185 and sense_amp 0.149. ctrl's share grew by about 0.10 pJ, the charge of the wires it drives. The waves of the same run showed the two largest costs that the wire did not cause:

- The read's local wordline stayed open 0.94 ns. SAE rose 0.36 ns after it opened, but WLEN fell only 0.25 ns after SAE (kit AOI, NAND and inv_2 into about 90 fF), GSB rose 0.21 ns after WLEN, and the local wordline fell 0.13 ns after that. Until then the three held cells and the read cell draw their read current, about 0.15 pJ of a read.
- The replica's wordline closes only after WLEN and its own row copy, so its cells drained the replica bitline and its 27.5 fF data-line copy nearly to 0 V in every read.

## Fix

- The replica is a half-size copy: two cells on half a column's bitline, half the data-line copy, its mux at twice a column's width and its row copy at half the widths and loads. The replica bitline falls as a four-cell copy on a full column would, at half its charge.
- The replica's local gate takes SAE as its group select, so the replica wordline closes as soon as SAE rises and its cells stop near the detector's trip point.
- ctrl's WLEN driver had twice the NMOS of an inv_2, and colmux's devices that raise GSB when WLEN falls were twice as wide, so the read's local wordline closed about 0.1 ns sooner. This was later left out, since it closed the write's wordline sooner as well (the note "Write pulse cut by the faster wordline close, unseen by write benches without the top's wire"), and then brought back with the write timer's long NMOS at 8 um (the note "Energy per read judged at a step limit that had not converged").
- The write timer's long NMOS is 6.5 um long instead of 5.5 um, which gives the write back the wordline pulse that the faster close took from it.
- The input latches' pass gates and their open driver are at half width.
- The model's ctrl and replica decks take the WLEN and SAE wire from the macro top, and its replica sweep holds the replica wordline open, since SAE now closes it once the bitline passes the trip point.

## Attempts

Each row is the short split pattern above at tt (eight writes and eight reads of the diagonal, plain ngspice, extracted array, schematic periphery), means of its cycles; its reads are 0.042 pJ cheaper than the macro bench's 32 because of the address mix. The write's local wordline pulse was 0.907 ns with the wire alone.

| attempt | change | read | write | read wordline open | note |
|---|---|---|---|---|---|
| wire | every net's wire, nothing else | 1.586 pJ | 1.428 pJ | 0.94 ns | |
| 1 | replica wordline closed by SAE | 1.565 | 1.429 | 0.95 | kept |
| 2 | 1 and WLEN's driver a NOR of wlen_b and SAE | 1.580 | 1.440 | 0.85 | failed: 6 um of gate on SAE made it 60 ps late; left out |
| 3 | 1, colmux's close path and WLEN's NMOS doubled | 1.549 | 1.406 | 0.85 | kept then, later left out; the write's pulse fell 17% to 0.754 ns |
| 4 | 3 and the half-size replica | 1.447 | 1.407 | 0.85 | kept |
| 5 | 4 with the write timer's NMOS 6.5 um long | 1.447 | 1.435 | 0.85 | kept; the write's pulse 0.886 ns |
| 6 | 5 and the latches at half width | | | | kept; ctrl alone, with the macro's loads, 14 fJ less in a read and in a write |

The macro bench at tt with attempt 6 (`signoff sim signoff/sram256.toml macro --corner tt`, extracted array, schematic periphery) gave 1.476 pJ a read and 1.410 pJ a write, read 32 of 32 in 1.86 ns with a split of 150 mV, and disturbed no cell; at ss it read 32 of 32 in 4.03 ns with a split of 155 mV (3.76 ns and 136 mV before the wire). The `.ci/run` of f7e135f gave the same figures at tt and ss, and its figures at every corner are in the datasheet.

In attempt 4, the kit inv_2 in place of the wider WLEN driver gave 1.457 and 1.418 pJ, and a PMOS of 3.0 um as well gave 1.454 and 1.417 pJ. With attempt 6 the write_time bench of that time, with wire on DL and DLB only and its shortest pulse from a column driven from sources, gave a pulse ratio of 1.560 at sf, the corner of least ratio, against 1.560 before, 1.887 at ss against 1.802 and 2.89 at tt against 2.65. In the `.ci/run` of f7e135f the written cell's q - qb when its local wordline closes fell from 859 to 269 mV at sf and from 906 to 439 mV at ss in the macro bench, since the write's local wordline now closes sooner after WLEN, and every write still completed. The longer timer keeps the written column's bitline below the flip level for 1.05 to 2.34 ns a write over the corners, against 0.97 to 2.17 ns before, which widens the stated window of a struck access device in that column. The model's read access at ss is 3.76 ns, within the design's 4 ns.
