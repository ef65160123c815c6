# Simulation cost: KLU and the cheaper benches

The sign-off run's CPU is set by the extracted macro, which simulates 3,584 array devices and about 13,400 wire capacitors at every corner. We moved the decks whose matrix is large to KLU, shortened the searches and sweeps whose resolution was finer than their rows need, and aimed the planted timer fault at a bench of one run. No check, sample count or limit changed.

Every figure below was measured with `signoff sim` on one 8-core machine that ran up to four other ngspice runs of other work at the same time, so single figures carry about 10 to 20% of noise. CPU is ngspice's own, from the status line that each deck now prints (below), unless the row says analysis time.

## ngspice's CPU in every log

ngspice-45's `rusage totalcputime` prints `Total elapsed time (seconds) = ...` on this build, so it gives wall time, not CPU. Every deck now ends with `shell cat /proc/$$/stat`, where ngspice expands `$$` to its own process id, and the kernel's status line carries its user and system time in clock ticks. The line has no `name = number`, so signoff reads no figure from it. signoff reads a meas line such as `wl_rise = 4.96e-09` as a figure, but not `Transient iterations = 4793` or `Total elapsed time (seconds) = 16.8`, whose names hold spaces. The model bench copies the last status line of each of its decks into its command.log.

When ngspice's stdout is a pipe, the shell's line can land inside a line of ngspice's buffered output (seen in the model's margins deck), so the model runs ngspice under `stdbuf -oL` and the reader finds the status anywhere on its line.

`python3 doc/bench_cost.py build/signoff/sram256` prints runs, ngspice CPU minutes and the longest run of every bench, and fails on a run log without a status line. bist, flow and separation run no ngspice and are listed without CPU. CI prints its own CPU with `times` when it exits.

## Macro

A stretch of the macro deck was simulated at tt with both solvers: the schedule's first three writes and first three reads, written by `macro_pattern.deck()` (65 ns, extracted array, schematic periphery), through a scratch configuration.

| solver | analysis (s) | Newton iterations | timepoints | DOUT edges (ns) |
|---|---|---|---|---|
| Sparse 1.3 | 245.1 | 4,793 | 1,135 | 36.7142, 46.6839, 56.7063 |
| KLU | 178.0 | 4,793 | 1,135 | the same, within 0.001 ps |

Two more KLU runs took 156.0 s and 158.7 s of analysis, so KLU gains 1.4 to 1.6 times on this stretch here. The last, with the deck of ce00b96, printed 168.3 s of ngspice CPU in its status line, parsing and setup included. The one with `rusage all` (156.0 s) spent 133.4 s in device evaluation, 15.7 s in factoring and 1.7 s in solving. With KLU the matrix is about a tenth of the cost, so no further gain is left in the solver.

A looser truncation tolerance on the same KLU stretch cut the steps but moved the reads: trtol=10 took 4,435 iterations and 998 timepoints (140.6 s) and moved the three DOUT edges by -24, -15 and -24 ps, and trtol=14 took 3,988 and 888 (127.6 s) and moved them by -16, -26 and -19 ps. Both are beyond the 8 ps by which the deck's own settings read from a reference at reltol 1e-4, so the default stays.

The whole macro at tt with KLU (`signoff sim signoff/sram256.toml macro --corner tt -j 1`, the deck of ce00b96 without its closing status line) took 27.99 minutes of transient analysis, with 53,533 iterations and 12,528 timepoints, exactly the counts of the Sparse run in the README's cost table. Every figure matched that run: 32 good reads, t_access 1.664 ns, read energy 1.323 pJ, write 1.318 pJ, 2 apart reads, no disturbed cell. Against the table's 36.9 minutes that is a gain of 1.32 times, not the 2.3 that the earlier stretch figures (552 s and 236 s) promised.

On this machine the Sparse stretch took 245 s against those 552 s, a factor of 2.25. The README's whole Sparse run at tt took 41 ms an iteration, against 115 ms in the 552 s stretch and 51 ms in ours, so the 552 s figure came from a slower or busier machine than the one behind the cost table. Against the cost table this machine is about as fast (a whole Sparse run here would take about 38.5 minutes from the stretch's ratio).

## Other benches

Each row was run with `signoff sim signoff/sram256.toml BENCH --corner tt -j 1` (with `--samples 20` for margins and `--samples 10` for sa_offset), before and after the commit named in the row, on the extracted cell and array with the periphery as schematic. The KLU variants were first run as copies of the deck in a scratch configuration.

| bench | change | before | after (CPU) | figures |
|---|---|---|---|---|
| write_time | KLU (ce00b96) | 261.9 s at tt | 228.8 s | identical (1.0011, 0.39542, 2.5317) |
| write_pulse | new, KLU (3a73b38) | 17.1 s at tt with Sparse | 11.4 s at tt, 11.5 s at sf | delivered 1.0011 ns at tt, 1.1621 at sf, written |
| standby | KLU (51e338b) | 51.6 s at tt | 25.0 s | identical (0.00832 uA) |
| model | KLU in the column and read-path decks (51e338b) | 25.2 s and 21.2 s at tt | 23.7 s and 16.7 s | identical |
| model | the margins change below (07d61e3) | 261 s at tt | 228 s | read sigma within 0.5% (0.1% at 1.0 V), the rest identical |
| margins | read butterfly in 7 mV steps, write sweep halted at the flip (07d61e3) | 0.91 s a run | 0.59 s a run | 40 runs at tt: wm unchanged, rsnm within 0.06 mV |
| sa_offset | 7 bisection steps in place of 9 (94987a8) | 6.48 s a sample | 4.48 s a sample | 10 samples at tt: each within 0.59 mV, mean -9.30 to -9.22 mV, sigma 10.00 to 9.86 mV |

KLU was kept only where the matrix is large: the macro, write_time, write_pulse, standby and the model's column and read-path decks. The model's sense-amplifier deck (3.8 s against 3.3 s), the strike bench (59.1 s against 55.4 s at tt, its 16-cell column) and the model's margins and upset decks stay on Sparse, since their gains are within the noise. No deck of the project uses .noise.

A margins run takes about 0.25 s to load the kit's models, 0.13 s for the read butterfly and 0.19 s for the write sweep (least of eight runs of one sample each). The write sweep now stops at its first point past the flip (`stop when`), which is the point that the margin reads, so the figure does not change. Inside the model's margins deck, which runs the sweeps 399 times in one process, a halted sweep left the next sweeps failing to converge, so the model sweeps to the end. The read butterfly's maximum moves by far less than 0.1 mV from 3.5 to 7 mV steps.

The setup bench was tried with its latch judged 1.5 ns after the clock edge in place of 3.5 ns. It saved 18 to 21% and held both figures at tt, but the setup time at ss moved by one bisection step (-0.1055 to -0.1016 ns), so the change was not kept. write_time's bisection was left as it is: its 8 steps give 15.5 ps on a shortest pulse of 0.32 to 0.85 ns.

The planted write-timer fault now fails the row write_pulse_writes of the write_pulse bench, one run a corner, in place of write_time's whole bisection at five corners. Applied to a copy of the tree, it gave 0.43 ns delivered and the cell not written at sf, and 0.31 ns and not written at tt.

## Whole run

Each bench's minutes in the README's cost table, scaled by the ratio measured here:

| bench | today (CPU minutes) | after |
|---|---|---|
| macro | 167.8 | 127.3 |
| margins | 20.8 | 13.5 |
| write_time | 19.8 | 17.3 |
| model | 19.7 | 16.6 |
| sa_offset | 14.3 | 9.9 |
| setup, strike, qcrit, standby, flow, node_cap, bist | 14.9 | 14.4 |
| write_pulse | | 1.0 |
| planted faults (timer, replica, bist) | about 24 | about 5 |
| drawn-block configurations | about 9 | about 8.5 |
| all | about 290 | about 213 |

That is 73% of today's CPU before the access-phase strike and power-up benches, against the aim of two thirds (about 193 minutes) with them. The macro alone keeps the aim out of reach, since with KLU its device evaluation is 86% of its analysis.

## Step limit

A 1 ns step limit in place of the print step's 0.1 ns was tried on the macro deck. On the first six accesses at tt it cut the Newton iterations from 4,793 to 4,162 and the timepoints from 1,135 to 806, and moved the three DOUT edges by 3 to 7 ps. A 2 ns limit gave 4,140 iterations, no fewer. On the whole pattern (`signoff sim signoff/sram256.toml macro --corner tt` and `--corner ss,sf`, commit b2cd375, extracted array, with five to seven other runs on the machine) it gave 48,144 iterations at tt against 53,533, but 42,811 at ss against 42,345 with the 0.1 ns limit, and 27.1, 23.9 and 26.4 minutes of analysis at tt, ss and sf. At ss the read access moved from 3.629 to 3.646 ns and the split from 165.4 to 159.9 mV, beyond the 8 ps by which the deck's own settings read from a reference. The limit is not kept, and the power-up decks, which it broke at ss (doc/notes/powerup-step-limit.md), keep 0.1 ns too.
