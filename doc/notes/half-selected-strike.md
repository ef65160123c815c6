# Half-selected columns: a struck access device writes the cell in every access

## Failure

In the access-phase strike bench a struck access device beside a stored 1, in another row of a half-selected column, writes its cell in a read and in a write at tt, ff, fs and ff, 1.0 V, 125 C (2 of 4 cases held in each group). It holds at ss and sf, with storage-node excursions up to 849 mV (`signoff sim signoff/sram256.toml access_strike --corner C`, commit b0b6ad8, extracted cell, schematic periphery, doc/strike_bitline_low.md).

## Cause

The wordline opens the accessed row's cell in all 16 columns, and precharge is off for the whole access. A half-selected column carries no data line, so its cell drains one bitline to about 0 V within 0.3 ns of the wordline, and the bitline stays there until precharge returns. Every other cell of that column storing 1 on that side then has only its off access device between the 1 and 0 V, and a strike on it joins the two. At ss and sf (slow PMOS, -40 C) the cell holds although its bitline stays low for longer than the strike, which we take to mean that the 1 ns strike ends before qb has risen through its slow PMOS stack.

## Fix

A divided wordline, with the half-selected columns of the open group kept precharged, as the architecture plans. The bench's read_half and write_half groups judge it, and their stretch rows gate once it lands.
