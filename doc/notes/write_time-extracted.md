# Write pulse under twice the shortest on the extracted cell

## Failure

With the write timer sized on the schematic cell (delivered pulse 2.37 times the shortest pulse that writes at sf), the extracted cell gave 1.51 at sf and 1.78 at ss in the write_time bench (`.ci/run`, 2026-12-23, extracted cell, schematic periphery). The binding ratio of 1 holds; the design's target of 2 (stretch row write_pulse_margin, signoff/pending) is missed at those two corners.

## Cause

The shortest pulse that writes at sf grew from 0.50 ns to 0.77 ns. The drawn cell's storage node carries 1.7 fF of wire against the 0.8 fF estimate, and the data line of the drawn array's width carries 25.6 fF against 11.5 fF. The two causes were not run apart.

## Fix

The timer's long NMOS went from 5.5 to 6.5 um in the energy repair (the note "Energy over the limit once every wire was counted"). With the top's wire on the bench and the shortest pulse taken from the delivered waves, the ratio is 1.38 at sf and 1.50 at ss (the note "Write pulse cut by the faster wordline close, unseen by write benches without the top's wire"). A longer timer would cost write energy and a longer strike window with a bitline low (review finding L3). The miss is listed in signoff/pending.
