# Macro: reads and a cell lost below a 6 ns clock period

At ss (1.0 V, -40 C) the short pattern of `make min-period` (commit 211e7bd, extracted cell and array, schematic periphery) read and wrote right at a 6 ns period. At 5.5 ns one cell of the 256 ended in the wrong state and two of five reads failed, and at 5 ns four of five reads failed. The access time itself was 3.73 to 3.77 ns in every run, so the reads that failed were not late.

The cause has not been traced yet. The likely one is an access that starts before the previous access's precharge has returned, since precharge returns only after the sense amplifier's decision and the write timer. A cell lost at 5.5 ns points at a wordline that opens on bitlines still low from the previous write.

Fix: none yet. The datasheet gives 6 ns as the shortest period at ss. An access that begins before precharge has returned should be held off by the control, or the shortest period stated as the design's own target with a row.
