# Simulation cost

The extracted array holds 3,584 cell devices, 192 local gate devices and about 2,200 fF of extracted wire. The macro, write_time, standby and the model's column and read-path decks run with KLU, which gives the same Newton iterations and timepoints as Sparse and the same figures (doc/notes/simulation-cost-klu.md).

Every deck ends by printing ngspice's own process status, and `python3 doc/bench_cost.py build/signoff/sram256` sums its user and system time per bench (and `.../faults/NAME/run` for a planted fault). The figures below come from the `.ci/run` of 9314c41 (8 cores, all busy), against the `.ci/run` of f0050e3. The benches whose decks and cells this work left alone took 1.6 (margins) to 2.0 times (sa_offset, setup, strike) their CPU of f0050e3, so this run's machine was about twice as slow, and the last column divides by 2.0.

| configuration | bench | runs | CPU minutes, f0050e3 | CPU minutes, 9314c41 | longest run | 9314c41 / 2.0 |
|---|---|---|---|---|---|---|
| sram256 | macro | 5 | 135.7 | 269.3 | 62.9 | 134.7 |
| sram256 | access_strike | 5 | 16.0 | 89.3 | 18.6 | 44.7 |
| sram256 | write_time | 5 | 22.5 | 46.4 | 10.6 | 23.2 |
| sram256 | model | 5 | 21.8 | 37.0 | 7.9 | 18.5 |
| sram256 | margins | 2,000 | 19.3 | 30.1 | under 0.1 | 15.1 |
| sram256 | sa_offset | 200 | 13.8 | 27.6 | 0.2 | 13.8 |
| sram256 | setup | 5 | 10.7 | 21.5 | 4.6 | 10.8 |
| sram256 | powerup_ramp, powerup_read_start, powerup_write_start | 6 | 16.4 | 35.2 | 9.0 | 17.6 |
| sram256 | strike | 5 | 4.9 | 9.9 | 2.3 | 5.0 |
| sram256 | qcrit, standby, write_pulse, node_cap | 16 | 3.5 | 6.3 | 0.7 | 3.2 |
| sram256 | planted faults (held precharge: access_strike at fs; replica: model at ss; timer: write_pulse at 5 corners) | 7 | 5.0 | 20.8 | 12.4 | 10.4 |
| bitcell, array16 | strike, standby, and the layout faults that rerun strike | 11 | 10.5 | 21.3 | 2.2 | 10.7 |
| all | | | 280.1 | 614.7 | | 307 |

- The divided wordline left the macro's cost as it was: 57,307 Newton iterations at tt, and 134.7 CPU-minutes at the earlier machine's speed against 135.7.
- The access-phase bench grew from 21 to 41 runs a corner (doc/strike_bitline_low.md), about 29 CPU-minutes more at the earlier machine's speed, and its planted fault reruns it at fs. The run misses the target of 15 CPU-minutes over the 267 of the `.ci/run` of e3f8378 and the bench's own target of 30 (signoff/pending, ci_cpu_budget and access_strike_cpu).
- The whole `.ci/run` took 100.4 minutes of wall time and 622.3 CPU-minutes by its own count (bash's `times` over every process it ran). The macro's five runs took 45 to 63 minutes each, and signoff then started the access-phase bench after them. The benches are now listed longest first in signoff/sram256.toml, so that the access-phase bench shares the cores with the macro's runs; that order has not been run whole yet. CI's limit is 120 minutes (signoff/pending, ci_wall_time).
- Each time-out is at least twice the bench's slowest run in this run.
