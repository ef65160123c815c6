# Macro bench: operating point and run time

## Failure

The first netlist of the macro bench (3,500 devices, reltol 1e-4, the run started from an operating point with every cell and the data-out latch set by .ic) spent 7 minutes in dynamic gmin stepping at tt without finding the operating point, and was stopped there.

Started from the initial conditions instead (uic), the same deck ran 25 ns in 138 s of CPU with 4,276 Newton iterations, about 32 ms an iteration. The 720 ns pattern would have taken about 65 minutes a corner, against the design's first target of 25 minutes a corner.

## Cause

- The operating point holds 11 kit flops and the sense amplifier's latches, which have several solutions each, besides 530 forced nodes.
- Nearly all timepoints sit in the active part of each cycle (clock edge to precharge, and the input changes at the falling edge). The idle part takes two timepoints a nanosecond. The cost is set by the tolerance on those edges, not by the step limit: raising the print step from 20 ps to 1 ns changed nothing.

## Fix

- The run starts from the start state (uic). The cells, the data-out latch, the sense amplifier's outputs and the access-pulse flop are set by .ic, and the first clock edge comes 5 ns later, when every bitline has been precharged from 0 V.
- reltol is the simulator's default 1e-3 in the macro deck alone. Over the same 25 ns it cut the iterations from 4,276 to 1,772 and the CPU time from 138 s to 55 s. The access time is read from a DOUT edge of about 100 ps, so the looser tolerance does not move it measurably against the 8 ns limit.
- On the schematic array KLU gave no gain (64 s against 55 s for the same 25 ns), since device evaluation, not the matrix, takes the time. The extracted array changed that, and the macro deck now uses KLU (note "Simulation cost: KLU and the cheaper benches").

The whole pattern then ran at tt in 26.1 minutes of CPU, with 57,764 Newton iterations and 13,631 timepoints (signoff sim, macro bench, tt, schematic). That is still 4% over the design's target of 25 minutes a corner, which no row holds (the CI budget is ci_cpu_budget in signoff/pending).

## Extracted array

The extracted array has 3,584 devices (each 0.6 um pull-down is two fingers) and about 13,400 wire capacitors, against 2,560 devices and 1,024 capacitors in the schematic array. Before the layout keys landed, the extracted macro was timed at tt with `signoff sim signoff/sram256.toml macro --corner tt` in a copy of the project: 57,833 Newton iterations and 13,659 timepoints, as many as the schematic's, but 3,230 s of transient analysis, because each iteration costs about 2.4 times as much. That run shared the 8 cores with up to 16 other simulations, so the figure is an upper bound.

In the `.ci/run` of 2026-12-23 on a clean clone the five extracted macro runs took 49 to 56 minutes each (42,345 to 53,533 iterations), also with the crossings' runs on the same machine for their first half. The macro bench's time-out is 120 minutes, twice its slowest corner with KLU on a machine half as fast. CI's wall time is set by the longest macro run, so the 30-minute aim is missed by the extracted array alone. A flat array costs more per iteration than the schematic's 256 subcircuits of ten devices, and the pattern can't be shortened without losing a check of the review.
