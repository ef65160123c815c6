# Simulation cost

The extracted array holds 3,584 cell devices, 192 local gate devices and about 2,200 fF of extracted wire. The decks that hold the extracted array or a column of it (macro, power-up, idle, shortest period, access_strike, write_time, write_pulse, standby and the model's column deck) run with KLU, which gives the same Newton iterations and timepoints as Sparse and the same figures (doc/notes/simulation-cost-klu.md).

Every deck ends by printing ngspice's own process status, and `python3 doc/bench_cost.py build/signoff/sram256` sums its user and system time per bench (and `.../faults/NAME/run` for a planted fault). The figures below come from the `.ci/run` of 8bf6159 on a clean clone (8 cores, all busy), against the `.ci/run` of e6e1e07.

| configuration | bench | runs | CPU minutes, e6e1e07 | CPU minutes, 8bf6159 | longest run, 8bf6159 |
|---|---|---|---|---|---|
| sram256 | macro | 5 | 208.7 | 178.2 | 60.0 |
| sram256 | access_strike | 5 | 65.9 | 42.2 | 9.0 |
| sram256 | write_time | 5 | 30.3 | 20.4 | 4.4 |
| sram256 | model | 5 | 29.8 | 19.0 | 3.9 |
| sram256 | margins | 2,000 | 21.8 | 13.8 | under 0.1 |
| sram256 | sa_offset | 200 | 14.3 | 11.8 | 0.1 |
| sram256 | setup | 5 | 16.1 | 10.2 | 2.2 |
| sram256 | powerup_ramp, powerup_read_start, powerup_write_start | 6 | 30.6 | 20.3 | 5.1 |
| sram256 | strike | 5 | 5.9 | 4.3 | 0.9 |
| sram256 | qcrit, standby, write_pulse, node_cap | 16 | 5.2 | 3.1 | 0.4 |
| sram256 | input_cap, macro_idle | 6 | 3.3 | 1.9 | 0.8 |
| sram256 | planted faults (held precharge: access_strike at fs; replica: model at ss; timer: write_pulse at 5 corners) | 7 | 20.1 | 14.6 | 8.8 |
| bitcell, array16 | strike, standby, and the layout faults that rerun strike | 11 | 10.7 | 8.8 | 0.9 |
| all | | | 462.6 | 348.4 | |

- The machine of this run was faster: the benches that hold only the cell (strike, margins, sa_offset) took 1.2 to 1.6 times as long in the `.ci/run` of e6e1e07.
- The macro's run at tt takes a 20 ps step limit, where the energy row is judged (doc/notes/energy-step-limit.md): 105,704 Newton iterations, 36,912 timepoints and 60.0 CPU-minutes, against 59,004, 14,382 and about 35 at the 80 ps that the other corners keep. write_time writes two nominal cells with the delivered waves. setup runs 44 decks a corner, with one rerun of each of its four searches.
- The benches other than the macro took 0.96 times the macro's CPU (1.22 in the `.ci/run` of e6e1e07, whose macro ran at 80 ps at tt), against the budget of 0.75 (signoff/pending, ci_cpu_budget and access_strike_cpu).
- The whole `.ci/run` took 69.8 minutes of wall time and 353 CPU-minutes by its own count (bash's `times` over every process it ran). The macro's run at tt, 60.0 minutes, is the longest, and the access-phase bench's planted fault reruns it at fs alone after every bench has finished. CI's limit is 120 minutes, and the aim is half of it (signoff/pending, ci_wall_time).
- Each time-out is at least twice the bench's slowest run in this `.ci/run` (signoff/sram256.toml).
