# Simulation cost

The extracted array holds 3,584 cell devices, 192 local gate devices and about 2,200 fF of extracted wire. The decks that hold the extracted array or a column of it (macro, power-up, idle, shortest period, access_strike, write_time, write_pulse, standby and the model's column deck) run with KLU, which gives the same Newton iterations and timepoints as Sparse and the same figures (doc/notes/simulation-cost-klu.md).

Every deck ends by printing ngspice's own process status, and `python3 doc/bench_cost.py build/signoff/sram256` sums its user and system time per bench (and `.../faults/NAME/run` for a planted fault). The figures below come from the `.ci/run` of f7e135f on a clean clone (8 cores, all busy), against the `.ci/run` of 62b04d3 on another machine. The benches whose decks and cells did not change between the two took 0.49 (sa_offset) to 0.55 times (margins) their CPU of 62b04d3, so this machine ran about 0.52 times as long for the same work.

| configuration | bench | runs | CPU minutes, 62b04d3 | CPU minutes, f7e135f | longest run, f7e135f |
|---|---|---|---|---|---|
| sram256 | macro | 5 | 238.5 | 175.0 | 38.6 |
| sram256 | access_strike | 5 | 73.2 | 50.8 | 10.9 |
| sram256 | write_time | 5 | 39.7 | 30.2 | 6.3 |
| sram256 | model | 5 | 33.2 | 22.0 | 4.6 |
| sram256 | margins | 2,000 | 27.1 | 14.8 | under 0.1 |
| sram256 | sa_offset | 200 | 26.9 | 13.2 | 0.1 |
| sram256 | setup | 5 | 16.7 | 11.3 | 2.4 |
| sram256 | powerup_ramp, powerup_read_start, powerup_write_start | 6 | 28.7 | 22.5 | 5.7 |
| sram256 | strike | 5 | 8.5 | 4.4 | 0.9 |
| sram256 | qcrit, standby, write_pulse, node_cap | 16 | 5.3 | 3.6 | 0.4 |
| sram256 | input_cap, macro_idle | 6 | 3.4 | 2.2 | 1.0 |
| sram256 | planted faults (held precharge: access_strike at fs; replica: model at ss; timer: write_pulse at 5 corners) | 7 | 21.2 | 16.3 | 9.8 |
| bitcell, array16 | strike, standby, and the layout faults that rerun strike | 11 | 19.8 | 9.5 | 1.0 |
| all | | | 542.2 | 375.8 | |

- At equal machine speed the macro costs about 1.41 times its CPU of 62b04d3, access_strike 1.33, write_time 1.46 and the model 1.27. The wire of every net between blocks, the half-size replica and the faster close of the wordline came in between; the macro took 58,802 Newton iterations and 13,538 timepoints at tt. setup runs 44 decks a corner, with one rerun of each of its four searches.
- The benches other than the macro took 1.00 times the macro's CPU (1.27 in the `.ci/run` of 62b04d3), against the budget of 0.75, and the whole run about 720 CPU-minutes at the speed of the machine of 62b04d3 (signoff/pending, ci_cpu_budget and access_strike_cpu).
- The whole `.ci/run` took 64.2 minutes of wall time and 380 CPU-minutes by its own count (bash's `times` over every process it ran). The access-phase bench's planted fault reruns it at fs alone after every bench has finished. CI's limit is 120 minutes, and the aim is half of it (signoff/pending, ci_wall_time).
- Each time-out is at least twice the bench's slowest run in this `.ci/run`, scaled to the machine of 62b04d3 (signoff/sram256.toml).
