# Range crossings

The five corners of the locked limits pair slow silicon with low supply and cold, and fast silicon with high supply and heat. The crossings below are the other ends of the specification's ranges, where a block can stop working although every corner passes:

| crossing | process | supply | temperature | what it stresses |
|---|---|---|---|---|
| ss_hot_low | ss | 1.0 V | 125 C | slow devices with the most leakage, bitline and idle droop |
| ff_hot_low | ff | 1.0 V | 125 C | least read margin; an access strike beside the stored 0 acts as a read (review finding P4) |
| ff_cold_high | ff | 1.32 V | -40 C | fastest control against the write timer and the replica |
| tt_low | tt | 1.0 V | 27 C | typical devices at the low supply |
| tt_high | tt | 1.32 V | 27 C | typical devices at the high supply |

## Runs

`make crossings` runs each crossing in three parts through `signoff sim signoff/sram256.toml`, each in its own folder under build/crossings/: the cell benches strike, qcrit, standby, write_time and node_cap, then the macro, then margins and sa_offset with 200 fixed-seed mismatch samples. Every bench holds the extracted cell or array, with the periphery as schematic. The crossings are run outside CI and gate nothing. A miss found here gets a fix or a row in signoff/pending.

The figures below come from those runs on 2026-12-23, on the extracted cell and array with the periphery as schematic. The runs did not record their commit. From `git log` they fall after commit e63ab01 and before 92f03b6, which recorded them, but whether the working tree they ran from had changes of its own can't be found. The first macro runs of the crossings were void (their cells started without the checkerboard, doc/notes/macro-extracted-names.md) and were run again with the fixed deck. Each part was started by hand with the same `signoff sim` arguments as the make target, so that the five macro runs could go side by side, and the exit status of the macro parts was not recorded.

## Findings

- Every crossing reads the pattern back (32 of 32), disturbs no cell, holds every strike case (20 of 20), and keeps every check of the design review.
- Read access is longest at ss, 1.0 V, 125 C (3.33 ns), shorter than at the ss corner (3.63 ns at -40 C), as the kit's device data predicts (the on current at ss hardly changes from -40 C to 125 C at 1.0 V).
- The least read margin is at ff, 1.0 V, 125 C (mean 110.2 mV, mean - 4 sigma 74.2 mV), the same point as the ff corner's margins rows, which already run at 1.0 V and 125 C.
- The write pulse stays above the shortest pulse that writes everywhere (least ratio 2.24 among the crossings, at ff, 1.32 V, -40 C).
- Energy at 1.32 V is 1.61 pJ (tt) and 1.64 pJ (ff, -40 C), above the 1.5 pJ that the specification sets at 1.2 V. The row's condition is tt, 1.2 V, 27 C, so this is not a miss of the specification, but a user running at 1.32 V should expect about (1.32/1.2)² more than at 1.2 V.
- Standby at ff, 1.0 V, 125 C is 0.76 uA, under the 0.90 uA of the ff corner at 1.32 V.

No crossing needed a fix.

## Tables

Written by doc/crossings_table.py from the logs in build/crossings/.

### ss, 1.0 V, 125 C

| bench | figure | value |
|---|---|---|
| macro | good_reads | 32 |
| macro | t_access_ns | 3.3317 |
| macro | bl_split_mv | 156.03 |
| macro | energy_pj | 0.90501 |
| macro | disturbed_cells | 0 |
| macro | dout_changes_in_writes | 0 |
| macro | apart_reads | 2 |
| macro | write_q_at_close_mv | 953.39 |
| macro | wl_unselected_max_pct | 2.2924 |
| macro | idle_bl_min_pct | 100 |
| write_time | delivered_ns | 2.0903 |
| write_time | shortest_ns | 0.80995 |
| write_time | pulse_ratio | 2.5808 |
| strike | held | 20 |
| strike | largest excursion | 114 mV (xab_s1) |
| qcrit | qcrit_fc | 5.7959 |
| standby | i_ua | 0.016861 |
| standby | ig_pd_na | 0.0012527 |
| node_cap | cq_n_ff | 4.794 |
| node_cap | cx_n_ff | 1.326 |
| node_cap | ratio_n | 3.615 |
| node_cap | cq_p_ff | 4.012 |
| node_cap | cx_p_ff | 0.7915 |
| node_cap | ratio_p | 5.068 |
| 200 samples | read SNM (mV): mean, sigma, mean - 4 sigma | 182.2, 9.34, 144.9 |
| 200 samples | write margin (mV): mean, sigma, mean - 4 sigma | 399.2, 22.92, 307.5 |
| 200 samples | sense amplifier offset (mV): mean, sigma, mean - 4 sigma | -2.1, 12.55, -52.2 |
| signoff sim, cells | exit | exit status 0 |
| signoff sim, macro | exit | not recorded |
| signoff sim, sampled | exit | exit status 0 |

### ff, 1.0 V, 125 C

| bench | figure | value |
|---|---|---|
| macro | good_reads | 32 |
| macro | t_access_ns | 1.9554 |
| macro | bl_split_mv | 147.38 |
| macro | energy_pj | 0.97088 |
| macro | disturbed_cells | 0 |
| macro | dout_changes_in_writes | 0 |
| macro | apart_reads | 2 |
| macro | write_q_at_close_mv | 936.48 |
| macro | wl_unselected_max_pct | 3.1566 |
| macro | idle_bl_min_pct | 99.99 |
| write_time | delivered_ns | 1.3153 |
| write_time | shortest_ns | 0.49711 |
| write_time | pulse_ratio | 2.6458 |
| strike | held | 20 |
| strike | largest excursion | 151 mV (xab_s1) |
| qcrit | qcrit_fc | 6.3184 |
| standby | i_ua | 0.76388 |
| standby | ig_pd_na | 0.020734 |
| node_cap | cq_n_ff | 4.878 |
| node_cap | cx_n_ff | 1.3 |
| node_cap | ratio_n | 3.753 |
| node_cap | cq_p_ff | 4.058 |
| node_cap | cx_p_ff | 0.7525 |
| node_cap | ratio_p | 5.393 |
| 200 samples | read SNM (mV): mean, sigma, mean - 4 sigma | 110.2, 9.00, 74.2 |
| 200 samples | write margin (mV): mean, sigma, mean - 4 sigma | 504.0, 23.44, 410.2 |
| 200 samples | sense amplifier offset (mV): mean, sigma, mean - 4 sigma | -1.1, 14.75, -60.0 |
| signoff sim, cells | exit | exit status 0 |
| signoff sim, macro | exit | not recorded |
| signoff sim, sampled | exit | exit status 0 |

### ff, 1.32 V, -40 C

| bench | figure | value |
|---|---|---|
| macro | good_reads | 32 |
| macro | t_access_ns | 1.1059 |
| macro | bl_split_mv | 202.12 |
| macro | energy_pj | 1.6422 |
| macro | disturbed_cells | 0 |
| macro | dout_changes_in_writes | 0 |
| macro | apart_reads | 2 |
| macro | write_q_at_close_mv | 1201.6 |
| macro | wl_unselected_max_pct | 2.958 |
| macro | idle_bl_min_pct | 100 |
| write_time | delivered_ns | 0.61217 |
| write_time | shortest_ns | 0.27314 |
| write_time | pulse_ratio | 2.2413 |
| strike | held | 20 |
| strike | largest excursion | 192 mV (xab_s1) |
| qcrit | qcrit_fc | 8.4326 |
| standby | i_ua | 0.025043 |
| standby | ig_pd_na | 0.044713 |
| node_cap | cq_n_ff | 4.904 |
| node_cap | cx_n_ff | 1.29 |
| node_cap | ratio_n | 3.802 |
| node_cap | cq_p_ff | 4.303 |
| node_cap | cx_p_ff | 0.7374 |
| node_cap | ratio_p | 5.836 |
| 200 samples | read SNM (mV): mean, sigma, mean - 4 sigma | 194.2, 9.03, 158.1 |
| 200 samples | write margin (mV): mean, sigma, mean - 4 sigma | 637.3, 23.44, 543.6 |
| 200 samples | sense amplifier offset (mV): mean, sigma, mean - 4 sigma | -2.0, 12.82, -53.3 |
| signoff sim, cells | exit | exit status 0 |
| signoff sim, macro | exit | not recorded |
| signoff sim, sampled | exit | exit status 0 |

### tt, 1.0 V, 27 C

| bench | figure | value |
|---|---|---|
| macro | good_reads | 32 |
| macro | t_access_ns | 2.6453 |
| macro | bl_split_mv | 161.8 |
| macro | energy_pj | 0.90856 |
| macro | disturbed_cells | 0 |
| macro | dout_changes_in_writes | 0 |
| macro | apart_reads | 2 |
| macro | write_q_at_close_mv | 947.63 |
| macro | wl_unselected_max_pct | 2.3966 |
| macro | idle_bl_min_pct | 100 |
| write_time | delivered_ns | 1.4185 |
| write_time | shortest_ns | 0.62242 |
| write_time | pulse_ratio | 2.279 |
| strike | held | 20 |
| strike | largest excursion | 118 mV (xab_s1) |
| qcrit | qcrit_fc | 5.9131 |
| standby | i_ua | 0.003755 |
| standby | ig_pd_na | 0.0031515 |
| node_cap | cq_n_ff | 4.836 |
| node_cap | cx_n_ff | 1.3 |
| node_cap | ratio_n | 3.72 |
| node_cap | cq_p_ff | 4.07 |
| node_cap | cx_p_ff | 0.7581 |
| node_cap | ratio_p | 5.369 |
| 200 samples | read SNM (mV): mean, sigma, mean - 4 sigma | 187.8, 9.49, 149.9 |
| 200 samples | write margin (mV): mean, sigma, mean - 4 sigma | 392.7, 22.78, 301.6 |
| 200 samples | sense amplifier offset (mV): mean, sigma, mean - 4 sigma | -2.2, 12.18, -50.9 |
| signoff sim, cells | exit | exit status 0 |
| signoff sim, macro | exit | not recorded |
| signoff sim, sampled | exit | exit status 0 |

### tt, 1.32 V, 27 C

| bench | figure | value |
|---|---|---|
| macro | good_reads | 32 |
| macro | t_access_ns | 1.3838 |
| macro | bl_split_mv | 195.92 |
| macro | energy_pj | 1.6124 |
| macro | disturbed_cells | 0 |
| macro | dout_changes_in_writes | 0 |
| macro | apart_reads | 2 |
| macro | write_q_at_close_mv | 1239.5 |
| macro | wl_unselected_max_pct | 2.5637 |
| macro | idle_bl_min_pct | 100 |
| write_time | delivered_ns | 0.8584 |
| write_time | shortest_ns | 0.33578 |
| write_time | pulse_ratio | 2.5564 |
| strike | held | 20 |
| strike | largest excursion | 174 mV (xab_s1) |
| qcrit | qcrit_fc | 8.1396 |
| standby | i_ua | 0.014109 |
| standby | ig_pd_na | 0.021488 |
| node_cap | cq_n_ff | 4.854 |
| node_cap | cx_n_ff | 1.302 |
| node_cap | ratio_n | 3.728 |
| node_cap | cq_p_ff | 4.197 |
| node_cap | cx_p_ff | 0.7597 |
| node_cap | ratio_p | 5.525 |
| 200 samples | read SNM (mV): mean, sigma, mean - 4 sigma | 209.3, 8.92, 173.7 |
| 200 samples | write margin (mV): mean, sigma, mean - 4 sigma | 624.7, 23.16, 532.0 |
| 200 samples | sense amplifier offset (mV): mean, sigma, mean - 4 sigma | -2.0, 12.94, -53.8 |
| signoff sim, cells | exit | exit status 0 |
| signoff sim, macro | exit | not recorded |
| signoff sim, sampled | exit | exit status 0 |
