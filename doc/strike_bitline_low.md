# Strike while a bitline is held low

The specification asks for no upset with the bitlines precharged, which holds at every moment but a write pulse. While a write to one row holds a bitline of its column at 0 V, the other 15 cells of that column see the low bitline through their off access devices. A strike on the access device beside a stored 1 then joins that node straight to the low bitline, with no stacked device in the path, and the cell is written.

## Run

`make strike-bitline-low` runs the strike bench with `bl_low=1`: the precharge device of BL is off and a write driver's two series NMOS (1.0/0.13 um each) hold BL at 0 V. BLB stays precharged. The bench holds the extracted cell in a column of 16 extracted cells. It ran on 2026-12-23, through `signoff sim signoff/sram256.toml strike --corner C --at bl_low=1`.

| corner | held of 20 | access device beside the stored 1 (q, state 1) | worst other case |
|---|---|---|---|
| tt, 1.2 V, 27 C | 19 | 1219 mV, upset | 153.5 mV (access beside the stored 0) |
| fs, 1.0 V, 125 C | 19 | 1023 mV, upset | 139.8 mV (access beside the stored 0) |

Every other case holds, including the access device beside the stored 0 of BL (20 mV at tt), since the low bitline only pulls a node that is already low. The same case on the BLB side holds because BLB stays precharged.

## Exposure

A column's bitline is low only while that column is written, for the write wordline pulse. The pulse that the control delivers (write_time bench, schematic) is 1.00 ns at tt, 1.55 ns at ss, 0.89 ns at ff, 1.19 ns at sf and 1.75 ns at fs, in a 10 ns cycle, so at most 17.5% of a write cycle and nothing in a read or idle cycle. Only the 15 other cells of the written column that store 1 on the low side are exposed, and only to a strike on their access device. The datasheet states this window as a limit of the cell.
