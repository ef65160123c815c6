# Control: write driver released before the wordline

## Failure

With the write timer cut to about twice the shortest pulse that writes, the write-time bench's delivered pulse did not write the cell at sf (1.0 V, -40 C). The wordline was open for 0.71 ns, while the same column driven from sources wrote with 0.52 ns (schematic, delivered part of the write-time bench alone, first stage of the timer 2 um long).

## Cause

WEN was wpulse and not wdone, so the write driver let go of the data line as soon as the timer fired. WLEN, and the wordline after it, closed 0.4 to 0.6 ns later. At sf the driver had 0.48 ns, and the bitline was still well above ground when it was released, so the rest of the wordline pulse could not flip the cell. The source-driven column of the bench holds WEN for as long as WLEN, so its shortest pulse did not show the difference. With the first cut's pulse of 2.5 ns at sf the driver had time to spare.

## Fix

WEN is the NOR of wlen_b and weq_b, so in a write it rises and falls with WLEN, as in the bench's source-driven column. The pulse ratio now compares like with like, and the delivered pulse writes at every corner.
