# Access-phase strike bench on the divided wordline: a stopped flip run, a case judged on the wrong state, a late judgment and a stale log check

## Failure

- The first run of the bench on the divided wordline (`signoff sim signoff/sram256.toml access_strike --corner tt`, before commit 33bc5d4, which holds both fixes below) stopped the flip-level run at 525 ns with `Timestep too small ... trouble with node "xflip.qb"`. The control section went on, the flip level read 207 mV against 411 mV on the first-cut wordline, and signoff voided every row of the run.
- In the same run the local-gate case (row 15's local pull-up struck in a write) was lost, with a storage-node "excursion" of 1201 mV.
- The runs at ss and fs (commit 33bc5d4) struck the read column 1.24 ns after the local wordline's rise, across its lowest point, so the strike ended about 1.5 ns before the cases were judged at 10 ns. A cell still on its way over could have been counted as held.
- `make strike-access-crossing` on commit aa7a275 ran every case and met every row, then failed with "no figure".

## Cause

- The flip run ramps the lone cell's bitline over 800 ns with the whole macro idle, at a 4 ns step limit. At the flip the cell regenerates within a few picoseconds, and with the larger deck of the divided wordline the step control cut the step to 5e-21 s and gave up. The same control section had passed at all five corners on the first-cut deck.
- The row 15 cells take their start state from the parameter col: the struck column's cell stores state, the others its opposite. The local-gate case set col to -1, so the cell of the written column started with the opposite data, and the judge, which expects state, counted its correct, unchanged data as a flip.
- On the divided wordline the read column never falls to the flip level, so its cases are struck across the bitline's lowest point, which at ss comes late in the read. The 10 ns run had been sized for strikes at the bitline's fall through vdd/2.
- The target was written against the first cut's figure names and was not rerun when they changed.

## Fix

- The flip run limits its step to 1 ns. Run alone on the tt deck of the failed run, 2 ns and 1 ns both finished, at 409 mV and 408 mV; 1 ns is kept for margin, at about 14 s more a corner.
- The local-gate case sets col to 0 and the closed-group case to -1, each from the case number. After both fixes the local-gate case held at every corner, its storage node moving by at most 10 mV (ff, run of commit 33bc5d4 at the five corners).
- Every run now lasts 12 ns, so the latest strike (the read column at ss) ends about 3.5 ns before the judgment. The idle tail adds little CPU.
- The crossing target's check of the log looks for held_read_held, the held column's figure, in place of held_read_half.
