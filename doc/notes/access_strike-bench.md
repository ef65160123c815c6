# Access-phase strike bench: figures from lost vectors, a blown-up crossing and a fast ramp

## Failure

- The first cut of benches/access_strike.sp printed `v_flip_mv = 4` and the same window at the flip level as at vdd/2, at tt. The log held `Error: RHS ... invalid` on every use of the flip level, and signoff voided the run. A probe deck with the same error ahead of a printed figure is voided too, with or without a post script (`signoff sim`, 2026-12-23), so signoff's own check holds and benches/access_strike_check.py is an extra guard of this bench.
- The strike of the write cases with state 0 was reported 2.6e9 ns after the wordline's rise, at tt.
- The flip level read 377 mV at tt with an 8 ns ramp, and 222 mV at ss where a cell with q pulled to 151 mV still held.
- Comparisons written with `<` wrote files named after the right operand and compared nothing.
- Once the flip level looked at qb, it read 0 mV at tt and ss, again with every other figure printed.

## Cause

- A vector made after a run belongs to that run's plot, and `destroy all` removes it. The flip level was made in the flip run's plot, so the baselines that followed read nothing, and ngspice went on with the old value of the expression.
- The crossing times were interpolated as t0 + dt·(a - L)/(a - b + 1e-9) over every step and then masked. On a rising step with b - a near 1e-9 the quotient ran to minus several seconds, and the minimum took it.
- The bitline level was taken where q fell through vdd/2. On a fast ramp q lags the bitline, and q through vdd/2 is not the flip: the cell flips only when qb overtakes q, which at ss and -40 C happens with q at about 0.2 V.
- In the control language `<` and `>` redirect, as in a shell.
- Only the nodes in `.save` are kept, and qb of the flip cell was not among them.

## Fix

- Every vector that outlives a run (held counts, windows, lowest bitlines, strike starts and the flip level) is made in the constant plot before the first run and only assigned afterwards, and qb of the flip cell is saved.
- benches/access_strike_check.py, the bench's post script, voids a run whose log holds an ngspice error or warning line, lacks a figure or prints one twice, or times other than 21 runs. The runs at the five corners and the crossing (commit b0b6ad8) passed it.
- Each crossing is masked inside the quotient, t0 + up·dt·(L - a)/(|b - a| + 1e-9), so a step that does not cross adds nothing.
- The flip level is the bitline where qb overtakes q while the bitline falls from vdd to 0 in 800 ns, in a run of its own with the clock held low, taken halfway between the last step before the flip and the first after it. A ramp of 80 ns read 30 mV low at tt and ss, and one of 8 us was within 6 mV of 800 ns (the cell and twin alone, reltol 1e-3).
- Comparisons use `lt`, `gt`, `le` and `ge`.

## Cost

A no-strike read at tt (one run, 10 ns) took 22.3 s of ngspice analysis with a 20 ps step and Sparse 1.3, 19.7 s with KLU (same 1,642 iterations), and 8.7 s with KLU and a 100 ps step. ngspice caps the step at the print step, so a 20 ps step puts 500 points in the idle part of the run. Against a reference at reltol 1e-4 with a 5 ps step, the half-selected bitline's time below vdd/2 read 1.077 ns, 1.097 ns with 20 ps and 1.109 ns with 100 ps (3% long), and every edge moved by at most 35 ps. The bench runs at reltol 1e-3, as write_time does, with KLU and a 100 ps step.
