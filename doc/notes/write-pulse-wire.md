# Write pulse cut by the faster wordline close, unseen by write benches without the top's wire

## Failure

The energy repair (the note "Energy over the limit once every wire was counted") closed the read's local wordline sooner: ctrl's WLEN driver had twice an inv_2's NMOS, and colmux's devices that raise a group select when WLEN falls (XMGgP0, XMGgAN) were twice as wide. That closed the write's local wordline sooner too. With the wire that the top puts on every net between blocks, the write pulse at sf was only 1.10 times the shortest pulse that writes, while write_time reported 1.56.

write_time at sf (`signoff sim signoff/sram256.toml write_time --corner sf`, extracted cell, schematic periphery, design of commit 5dbc7c6):

| bench | delivered pulse | shortest that writes | ratio |
|---|---|---|---|
| as it was: wire on DL and DLB only, shortest pulse from a second column driven from sources | | | 1.560 (`.ci/run` of f7e135f) |
| with the top's wire on every shared net | 1.015 ns | 0.709 ns | 1.431 |
| with the top's wire, and the shortest pulse from the delivered waves (commit cc06ddd) | 1.014 ns | 0.919 ns | 1.103 |

The macro bench of the same design showed the written cell's q - qb when its local wordline closed falling from 859 to 269 mV at sf. It was read as harmless because the cell without mismatch still completed its write.

## Cause

- The write benches carried wire on DL and DLB only. The top's wire on WLEN, WEN, PREB, CAQ2 and CAQ3 (27.5 fF each) and on the group selects and bitlines makes the write slower.
- The shortest pulse came from a second column driven from sources, whose WEN opened with WLEN through 200 ohm. Its bitline was half way down 0.10 ns after its local wordline opened. Behind the real control, WEN rises later and through its wire, and the bitline was half way down only 0.35 ns after the local wordline opened. The source-driven column therefore wrote with a shorter pulse than any that the control can deliver.

## Fix

- Both write benches carry the top's wire on every net that they share with it.
- write_time takes the shortest pulse from two nominal extracted cells driven by the delivered column's own waves, played back 3 ns later through lossless lines. Both bitlines are as delivered. The local wordline is the lower of two copies of the delivered one, the second one less delayed by the cut, so its falling edge moves earlier with its shape kept. One cell is written from 0 to 1, the other, on swapped bitlines, from 1 to 0. The cut is bisected eight times.
- The faster close is left out as a failed attempt: WLEN is driven by a kit inv_2 again, and colmux's XMGgP0 and XMGgAN are 0.4 and 0.5 um as before. The rest of the energy repair stays. The close was later brought back with the write timer's long NMOS at 8 um, which keeps the write's pulse (the note "Energy per read judged at a step limit that had not converged").
- The model's control deck starts from its .ic state (uic). In the `.ci/run` of d154ecd, with WLEN on an inv_2, its operating point at ss failed gmin and source stepping, and the simulator's transient operating point left the access pulse open, so WLEN was high before the clock edge and the model bench gave no figure at ss.
- The macro deck's step limit is 80 ps. With 0.1 ns the run at tt of the design without the faster close stopped at 546.5 ns on "timestep too small" in ctrl's clock buffer, as SAE rose after a stretch of 0.1 ns steps.

## Attempts

write_time at sf with the new bench, and the macro at tt (ngspice run directly on the macro bench's tt deck, extracted array, schematic periphery):

| design | write pulse ratio at sf | read energy at tt | write energy at tt | note |
|---|---|---|---|---|
| with the faster close (commit cc06ddd) | 1.103 | 1.476 pJ (0.1 ns step limit, `.ci/run` of f7e135f) | 1.410 pJ | failed: cuts the ratio by 29% |
| faster close undone, 0.1 ns step limit | 1.378 | | | stopped at 546.5 ns, timestep too small |
| faster close undone, 80 ps step limit | 1.378 | 1.492 pJ | 1.435 pJ | kept |
| faster close undone, 50 ps step limit | 1.378 | 1.4998 pJ | 1.446 pJ | not kept; the same design |

The locked 1.5 pJ holds by less than the spread between the 80 ps and 50 ps step limits. No other change to bring the read energy down was tried.

## Figures of the final run

The `.ci/run` of e6e1e07 on a clean clone (extracted cell and array, schematic periphery) ended SIGNOFF PASS for sram256, bitcell and array16, with every planted fault caught:

- write_time's pulse ratio: sf 1.38, ss 1.50, tt 2.35, ff 2.94, fs 2.88 (delivered 1.27 ns and shortest 0.92 ns at sf). The design's target of 2 is missed at sf and ss (signoff/pending, write_pulse_margin).
- The macro bench: 1.492 pJ a read and 1.435 pJ a write at tt; read access at ss 3.93 ns with a split of 155 mV (4.03 ns and 155 mV with the faster close); 32 of 32 reads and no disturbed cell at every corner. The written cell's q - qb when its local wordline closes is 529 mV at sf and 636 mV at ss (269 and 439 mV with the faster close).
- The planted write-timer fault delivers 0.20 ns (ff) to 0.44 ns (ss) and writes nothing, so each corner now gives a figure.
- The model reads 5.5 to 7.4% short of the macro bench.
- Every write of the macro bench completes on the cell without mismatch; no timed write was run on cells with mismatch.
