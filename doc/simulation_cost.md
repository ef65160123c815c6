# Simulation cost

The extracted array holds 3,584 cell devices, 192 local gate devices and about 2,200 fF of extracted wire. The decks that hold the extracted array or a column of it (macro, power-up, idle, shortest period, access_strike, write_time, write_pulse, standby and the model's column deck) run with KLU, which gives the same Newton iterations and timepoints as Sparse and the same figures (doc/notes/simulation-cost-klu.md).

Every deck ends by printing ngspice's own process status, and `python3 doc/bench_cost.py build/signoff/sram256` sums its user and system time per bench (and `.../faults/NAME/run` for a planted fault). The figures below come from the `.ci/run` of e6e1e07 on a clean clone (8 cores, all busy), against the `.ci/run` of f7e135f. The benches whose decks and cells did not change between the two took 1.08 (sa_offset) to 1.47 times (margins) their CPU of f7e135f, so this machine, under the same load, ran about 1.1 to 1.5 times as long for the same work.

| configuration | bench | runs | CPU minutes, f7e135f | CPU minutes, e6e1e07 | longest run, e6e1e07 |
|---|---|---|---|---|---|
| sram256 | macro | 5 | 175.0 | 208.7 | 46.9 |
| sram256 | access_strike | 5 | 50.8 | 65.9 | 14.3 |
| sram256 | write_time | 5 | 30.2 | 30.3 | 6.5 |
| sram256 | model | 5 | 22.0 | 29.8 | 6.4 |
| sram256 | margins | 2,000 | 14.8 | 21.8 | under 0.1 |
| sram256 | sa_offset | 200 | 13.2 | 14.3 | 0.1 |
| sram256 | setup | 5 | 11.3 | 16.1 | 3.6 |
| sram256 | powerup_ramp, powerup_read_start, powerup_write_start | 6 | 22.5 | 30.6 | 7.7 |
| sram256 | strike | 5 | 4.4 | 5.9 | 1.4 |
| sram256 | qcrit, standby, write_pulse, node_cap | 16 | 3.6 | 5.2 | 0.6 |
| sram256 | input_cap, macro_idle | 6 | 2.2 | 3.3 | 1.4 |
| sram256 | planted faults (held precharge: access_strike at fs; replica: model at ss; timer: write_pulse at 5 corners) | 7 | 16.3 | 20.1 | 12.4 |
| bitcell, array16 | strike, standby, and the layout faults that rerun strike | 11 | 9.5 | 10.7 | 1.0 |
| all | | | 375.8 | 462.6 | |

- The macro took 59,004 Newton iterations and 14,382 timepoints at tt with its step limit of 80 ps (58,802 and 13,538 with 0.1 ns and the faster wordline close in the `.ci/run` of f7e135f). write_time now writes two nominal cells with the delivered waves in place of a second column driven from sources, at about the same CPU. setup runs 44 decks a corner, with one rerun of each of its four searches.
- The benches other than the macro took 1.22 times the macro's CPU (1.00 in the `.ci/run` of f7e135f), against the budget of 0.75 (signoff/pending, ci_cpu_budget and access_strike_cpu).
- The whole `.ci/run` took 78.2 minutes of wall time and 468 CPU-minutes by its own count (bash's `times` over every process it ran). The access-phase bench's planted fault reruns it at fs alone after every bench has finished. CI's limit is 120 minutes, and the aim is half of it (signoff/pending, ci_wall_time).
- Each time-out is at least twice the bench's slowest run in this `.ci/run` (signoff/sram256.toml).
