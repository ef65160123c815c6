# Column precharge: read column drained toward the flip level with the mux held open

## Failure

With the column mux held open until PREB falls, the read column's low bitline was expected to stay far above the flip level, since the data line shares the read cell's charge until the local wordline is off. In the first cut of the column-wise precharge (no clamp) it fell to 510 mV at tt, 319 mV at ss and 410 mV at fs, only 100, 91 and 73 mV above the flip level of the same run (410, 228 and 337 mV), against the 100 mV budgeted for it. A replica that passes through a copy of the local gate fires SAE later, by 0.16 ns at tt and 0.26 ns at fs in a copy of the replica with a local gate added, and the margin falls further. Every figure comes from a scratch testbench built from the access-phase strike bench, with rowdec's wordline divided by wl_gate, 16 extracted cells in columns 0 and 1 and the schematic periphery, read of row 0, column 0.

## Cause

- The transmission gate is weakest with both sides near mid-rail. At fs the read bitline stood at 0.41 V while the data line behind the gate was still at 0.65 V, so the data line's charge reached the cell too slowly to hold the bitline up.
- The local wordline stays open long after SAE. At fs WLEN falls 0.32 ns after SAE, and the local wordline 0.43 ns after WLEN, since the group select and the wordline both follow WLEN through several stages and the local gate pulls down through a 0.15 um NMOS.
- A clamp on the data lines alone did not help: a diode-connected 1 um PMOS moved the low point from 410 to 414 mV at fs, where |Vtp| at 1.0 V leaves it nearly off, and a 1 um NMOS follower on each data line gave 413 mV, since the gate's drop sits between it and the bitline.

## Fix

Each bitline has an NMOS follower from VDD, with its gate high except while WEN is high and its group is addressed. It holds the read bitline near vdd - Vtn, a drop far larger than the split that the sense amplifier needs, and stays off on the written column so the write driver never fights it. A held column sits above 85% of vdd and a closed one at vdd, where the follower is off. Gating it by group keeps the load switched in a write to eight clamp gates and 32 um of wire, about 25 fF.

With the later SAE, clamps gated by WEN alone at 0.3 um left 61 mV at fs, and gated by group at 0.8 um 94 mV at ss. At 1.2 um the read column's lowest bitline is 152 to 330 mV above the flip level at every corner and at ff, 1.0 V, 125 C, and 108 to 164 mV with the later SAE (commit c6b2dcc, same testbench).
