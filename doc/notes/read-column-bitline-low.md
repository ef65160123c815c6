# Read column: bitline drained after the mux closes

## Failure

The read column was expected to fall only by the split, about 0.2 V. In the access-phase strike bench its low bitline falls to 98 mV at tt and stays below vdd/2 for 0.77 ns of each read, and below the flip level for 0.60 ns (`signoff sim signoff/sram256.toml access_strike --corner tt`, commit b0b6ad8, extracted cell, schematic periphery), and to 40 mV at ss. The 15 other cells of the read column are then exposed to a strike on their access device in reads, as the written column is in writes. Every read-column case held at the five corners and at ff, 1.0 V, 125 C, the worst with a storage-node excursion of 666 mV at ff (doc/strike_bitline_low.md).

## Cause

SAE closes WLEN. WLEN closes the column mux at once, but it reaches the wordline through the row gate and three driver stages, so the wordline closes about 0.25 ns later at tt. For that time the read cell drains its bitline alone, without the 54 fF of the data line, and the bitline stays where it ends until precharge returns after SADONE.

## Fix

None in the circuit yet. The column decoder could close on a copy of the wordline's fall (as the end of pulse already waits on wlen_late), so the data line stays on the bitline for as long as the cell is open; the sense amplifier has decided by then, so the extra charge costs only energy. The bench's read_column group and the window figures exposure_read_column and exposure_read_column_flip follow it.
