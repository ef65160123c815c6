# Macro bench: start state lost on the extracted array

## Failure

The first macro runs on the extracted array (the range crossings) logged "IC on non-existent node" 192 times, and the cells started from 0 V instead of the checkerboard. A timing run at tt ended with the measurement script failing on the missing vector v(x1.xarr.xr0c0.q).

## Cause

The extracted array16 is one flat subcircuit, in which the node q of cell XR0C0 is the net xr0c0_q. signoff maps a hierarchical name such as v(xarray.xr0c0.q) to the flat net when the drawn block is instantiated by the deck itself, as in the standby bench, but not through the schematic sram256 that the macro deck includes. The deck's .ic, .save and end-of-run lines, and the measurement script's look-up of the written cell, still used the schematic's names.

## Fix

benches/macro_pattern.py names the cell nodes x1.xarr.xr{row}c{column}_{node}, and benches/macro_measure.py takes the names from the same function. The macro runs of the crossings were stopped and run again with the fixed deck.
