# Bitcell design failures

## C_Q/C_X below 3 with single-finger pull-downs

With 0.6 um single-finger pull-downs and contacted 0.34 um middle-node diffusions, the off NMOS stack's middle node measured 1.49 fF against 4.06 fF on q (tt, schematic), a ratio of 2.7. Overlap capacitance and the estimated wire make up more than half of C_X, so narrowing the pull-downs doesn't help, since C_Q shrinks with the opposite gates. We folded each pull-down into two 0.3 um fingers with the middle node in the shared centre diffusion. C_X fell to 1.17 fF and the ratio rose to 3.9.

## Standby current over 1 uA at ff

The first cut drew 1.145 uA at ff (1.32 V, 125 C), with half of it from the bitlines. A 0.15 um access device leaks 2.2 nA there, twice the per-micron figure of wider devices, because of the narrow-width effect. A 0.2 um device leaks 1.7 nA. The PMOS stack leaked 0.9 nA a cell at 0.13 um length. We moved the access devices to 0.2 um and the PMOS devices to 0.3 um length, which brought the array to 0.905 uA. The cost is a weaker pull-up and a slower write flip (0.97 ns at fs against 0.45 ns).

## Butterfly tails read as margin

Beyond each stable point of the butterfly, a forced node leaves the rails and the two rotated curves cross again, with a difference of about 0.15 V. With the cell's q pulled down by a 100 kohm resistor, which collapses one lobe, the bench still reported about 100 mV. The fix masks every point where a forced node lies outside 0 to vdd. The same case now reads 0 mV.

## Write margin void for a broken cell

A measure of the flip point found nothing when the cell could not hold its 1, which voided the run. The flip point is now taken from the swept vectors. A cell that never flips reads negative, and one that has lost its 1 before the wordline rises reads -vdd.
