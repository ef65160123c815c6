# Simulation cost

The extracted array holds 3,584 cell devices, 192 local gate devices and about 2,200 fF of extracted wire. The decks that hold the extracted array or a column of it (macro, power-up, idle, shortest period, access_strike, write_time, write_pulse, standby and the model's column deck) run with KLU, which gives the same Newton iterations and timepoints as Sparse and the same figures (doc/notes/simulation-cost-klu.md).

Every deck ends by printing ngspice's own process status, and `python3 doc/bench_cost.py build/signoff/sram256` sums its user and system time per bench (and `.../faults/NAME/run` for a planted fault). The figures below come from the `.ci/run` of 62b04d3 on a clean clone (8 cores, all busy), against the `.ci/run` of 9314c41 on the same machine. The benches whose decks and cells did not change between the two took 0.78 (setup) to 0.97 times (sa_offset) their CPU of 9314c41, and the macro 0.89 times, so the machine ran about 0.88 times as long for the same work.

| configuration | bench | runs | CPU minutes, 9314c41 | CPU minutes, 62b04d3 | longest run, 62b04d3 |
|---|---|---|---|---|---|
| sram256 | macro | 5 | 269.3 | 238.5 | 51.3 |
| sram256 | access_strike | 5 | 89.3 | 73.2 | 16.0 |
| sram256 | write_time | 5 | 46.4 | 39.7 | 8.7 |
| sram256 | model | 5 | 37.0 | 33.2 | 6.9 |
| sram256 | margins | 2,000 | 30.1 | 27.1 | under 0.1 |
| sram256 | sa_offset | 200 | 27.6 | 26.9 | 0.2 |
| sram256 | setup | 5 | 21.5 | 16.7 | 3.5 |
| sram256 | powerup_ramp, powerup_read_start, powerup_write_start | 6 | 35.2 | 28.7 | 7.1 |
| sram256 | strike | 5 | 9.9 | 8.5 | 1.9 |
| sram256 | qcrit, standby, write_pulse, node_cap | 16 | 6.3 | 5.3 | 0.7 |
| sram256 | input_cap, macro_idle (new) | 6 | | 3.4 | 1.3 |
| sram256 | planted faults (held precharge: access_strike at fs; replica: model at ss; timer: write_pulse at 5 corners) | 7 | 20.8 | 21.2 | 12.2 |
| bitcell, array16 | strike, standby, and the layout faults that rerun strike | 11 | 21.3 | 19.8 | 2.3 |
| all | | | 614.7 | 542.2 | |

- The model's decks of one block each cost about what the read-path deck did: 33.2 CPU-minutes against 37.0, or about 32.6 at this run's speed. The input capacitance and whole-macro idle benches add 3.4 CPU-minutes.
- At equal machine speed the run costs about 4 CPU-minutes (0.7%) more than that of 9314c41, all of it the two new benches. It still misses the target of 15 CPU-minutes over the 267 of the `.ci/run` of e3f8378 and the access-phase bench's own target of 30 (signoff/pending, ci_cpu_budget and access_strike_cpu).
- The whole `.ci/run` took 89.2 minutes of wall time and 550 CPU-minutes by its own count (bash's `times` over every process it ran), against 100.4 and 622 for 9314c41. The access-phase bench's planted fault reruns it at fs alone after every bench has finished, for the last 12 minutes of the run. CI's limit is 120 minutes, and the aim is half of it (signoff/pending, ci_wall_time).
- Each time-out is at least twice the bench's slowest run in the `.ci/run` of 9314c41, which was slower than this one.
