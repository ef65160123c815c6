Every figure below comes from {{ run }}, unless the row says otherwise. The benches simulate the extracted cell and array with the periphery as schematic, and the source column names what was simulated. Mismatch rows take 200 fixed-seed samples. doc/datasheet.md holds every figure at every corner, and doc/results.md the rest of the figures.

| row | limit | result | corner | source |
|---|---|---|---|---|
| pattern read back, typical | 32 of 32 | {{ function_tt :.0f }} | tt | extracted array, schematic periphery |
| pattern read back, every corner | 32 of 32 | {{ min(function__tt, function__ss, function__ff, function__sf, function__fs) :.0f }} | least of the five | extracted array, schematic periphery |
| read access, clock edge to DOUT | at most 8 ns | {{ read_access :.2f }} ns | ss (tt {{ tacc_tt :.2f }}, ff {{ tacc_ff :.2f }}, sf {{ tacc_sf :.2f }}, fs {{ tacc_fs :.2f }}) | extracted array, schematic periphery |
| read access from the model's block terms | within 10% of the macro's | {{ model_tacc_ss :.2f }} ns, {{ 100 * (model_tacc_ss / tacc_ss - 1) :+.1f }}% | ss (largest error {{ 100 * max(abs(model_tacc_tt / tacc_tt - 1), abs(model_tacc_ss / tacc_ss - 1), abs(model_tacc_ff / tacc_ff - 1), abs(model_tacc_sf / tacc_sf - 1), abs(model_tacc_fs / tacc_fs - 1)) :.1f }}% over the five corners) | model |
| model's replica term over the replica's transistors (project goal) | 0.85 to 1.15 | {{ min(model_t_rwl_sae_eq_tt, model_t_rwl_sae_eq_ss, model_t_rwl_sae_eq_ff, model_t_rwl_sae_eq_sf, model_t_rwl_sae_eq_fs) :.2f }} to {{ max(model_t_rwl_sae_eq_tt, model_t_rwl_sae_eq_ss, model_t_rwl_sae_eq_ff, model_t_rwl_sae_eq_sf, model_t_rwl_sae_eq_fs) :.2f }} | every corner | model, schematic replica |
| bitline split at SAE less abs(mean) and 4 sigma of the offset | above 0 | {{ bl_split_ss - abs(sa_offset_mean_ss) - 4 * sa_offset_sigma_ss :.0f }} mV (split {{ bl_split_ss :.0f }}, offset mean {{ sa_offset_mean_ss :.1f }}, sigma {{ sa_offset_sigma_ss :.1f }}) | ss | split: extracted array; offset: schematic sense amplifier |
| read SNM, mean - 4 sigma, 1.0 V | at least 50 mV | {{ min(rsnm_mean_tt - 4 * rsnm_sigma_tt, rsnm_mean_ss - 4 * rsnm_sigma_ss, rsnm_mean_ff - 4 * rsnm_sigma_ff, rsnm_mean_sf - 4 * rsnm_sigma_sf, rsnm_mean_fs - 4 * rsnm_sigma_fs) :.1f }} mV | least of the five (tt {{ rsnm_mean_tt - 4 * rsnm_sigma_tt :.1f }}, ss {{ rsnm_mean_ss - 4 * rsnm_sigma_ss :.1f }}, ff {{ rsnm_mean_ff - 4 * rsnm_sigma_ff :.1f }}, sf {{ rsnm_mean_sf - 4 * rsnm_sigma_sf :.1f }}, fs {{ rsnm_mean_fs - 4 * rsnm_sigma_fs :.1f }}) | extracted cell |
| wordline write margin, mean - 4 sigma, 1.0 V | at least 100 mV | {{ min(wm_mean_tt - 4 * wm_sigma_tt, wm_mean_ss - 4 * wm_sigma_ss, wm_mean_ff - 4 * wm_sigma_ff, wm_mean_sf - 4 * wm_sigma_sf, wm_mean_fs - 4 * wm_sigma_fs) :.1f }} mV | least of the five (tt {{ wm_mean_tt - 4 * wm_sigma_tt :.1f }}, ss {{ wm_mean_ss - 4 * wm_sigma_ss :.1f }}, ff {{ wm_mean_ff - 4 * wm_sigma_ff :.1f }}, sf {{ wm_mean_sf - 4 * wm_sigma_sf :.1f }}, fs {{ wm_mean_fs - 4 * wm_sigma_fs :.1f }}) | extracted cell |
| model sigma over the 200-run sigma, 1.0 V (project goal) | 0.8 to 1.2 | read {{ min(model_rsnm_sigma_tt / rsnm_sigma_tt, model_rsnm_sigma_ss / rsnm_sigma_ss, model_rsnm_sigma_ff / rsnm_sigma_ff, model_rsnm_sigma_sf / rsnm_sigma_sf, model_rsnm_sigma_fs / rsnm_sigma_fs) :.2f }} to {{ max(model_rsnm_sigma_tt / rsnm_sigma_tt, model_rsnm_sigma_ss / rsnm_sigma_ss, model_rsnm_sigma_ff / rsnm_sigma_ff, model_rsnm_sigma_sf / rsnm_sigma_sf, model_rsnm_sigma_fs / rsnm_sigma_fs) :.2f }}, write {{ min(model_wm_sigma_tt / wm_sigma_tt, model_wm_sigma_ss / wm_sigma_ss, model_wm_sigma_ff / wm_sigma_ff, model_wm_sigma_sf / wm_sigma_sf, model_wm_sigma_fs / wm_sigma_fs) :.2f }} to {{ max(model_wm_sigma_tt / wm_sigma_tt, model_wm_sigma_ss / wm_sigma_ss, model_wm_sigma_ff / wm_sigma_ff, model_wm_sigma_sf / wm_sigma_sf, model_wm_sigma_fs / wm_sigma_fs) :.2f }} | every corner | model, extracted cell |
| device strikes held | 20 of 20 | {{ min(strike__tt, strike__ss, strike__ff, strike__sf, strike__fs) :.0f }} | least of the five | extracted cell |
| array standby current, every array port counted | at most 1 uA | {{ standby :.3f }} uA | ff, 1.32 V, 125 C | extracted array |
| whole-macro idle current, periphery included (stretch) | | {{ macro_leakage :.2f }} uA | ff, 1.32 V, 125 C | extracted array, schematic periphery |
| energy per read or write, mean over the macro bench's 32 reads (32 writes) | at most 1.5 pJ | {{ energy :.3f }} pJ (read {{ energy_read :.3f }}, write {{ energy_write :.3f }}) | tt, 1.2 V, 27 C | extracted array, schematic periphery |
| storage-node critical charge (stretch) | at least 2 fC | {{ qcrit :.2f }} fC (model {{ model_qcrit_ss :.2f }}) | ss | extracted cell; model |
| read SNM at 0.9 V, mean - 4 sigma (stretch) | at least 50 mV | {{ min(rsnm09_mean_tt - 4 * rsnm09_sigma_tt, rsnm09_mean_ss - 4 * rsnm09_sigma_ss, rsnm09_mean_ff - 4 * rsnm09_sigma_ff, rsnm09_mean_sf - 4 * rsnm09_sigma_sf, rsnm09_mean_fs - 4 * rsnm09_sigma_fs) :.1f }} mV | least of the five | extracted cell |
| power-up, ramp and both forced starts: highest wordline (global, local, replica), lowest bitline, data line or replica bitline before the first edge, good reads | at most 10%, at least 90% of vdd, 2 of 2 | at most {{ max(powerup_ramp_wordlines_low__ss, powerup_ramp_wordlines_low__ff, powerup_read_start_wordlines_low__ss, powerup_read_start_wordlines_low__ff, powerup_write_start_wordlines_low__ss, powerup_write_start_wordlines_low__ff) :.2f }}%, at least {{ min(powerup_ramp_precharged__ss, powerup_ramp_precharged__ff, powerup_read_start_precharged__ss, powerup_read_start_precharged__ff, powerup_write_start_precharged__ss, powerup_write_start_precharged__ff) :.1f }}%, {{ min(powerup_ramp_reads__ss, powerup_ramp_reads__ff, powerup_read_start_reads__ss, powerup_read_start_reads__ff, powerup_write_start_reads__ss, powerup_write_start_reads__ff) :.0f }} of 2 | least of ss and ff | extracted array, schematic periphery |
| access-phase strike cases held: held column in a read and a write, read column (4 each), read cell and held cell in a read and a write (6 each), closed group and local gate (1 each) | 32 of 32 | {{ min(access_strike_read_held__tt + access_strike_write_held__tt + access_strike_read_column__tt + access_strike_read_cell__tt + access_strike_read_held_cell__tt + access_strike_write_held_cell__tt + access_strike_closed__tt + access_strike_local_gate__tt, access_strike_read_held__ss + access_strike_write_held__ss + access_strike_read_column__ss + access_strike_read_cell__ss + access_strike_read_held_cell__ss + access_strike_write_held_cell__ss + access_strike_closed__ss + access_strike_local_gate__ss, access_strike_read_held__ff + access_strike_write_held__ff + access_strike_read_column__ff + access_strike_read_cell__ff + access_strike_read_held_cell__ff + access_strike_write_held_cell__ff + access_strike_closed__ff + access_strike_local_gate__ff, access_strike_read_held__sf + access_strike_write_held__sf + access_strike_read_column__sf + access_strike_read_cell__sf + access_strike_read_held_cell__sf + access_strike_write_held_cell__sf + access_strike_closed__sf + access_strike_local_gate__sf, access_strike_read_held__fs + access_strike_write_held__fs + access_strike_read_column__fs + access_strike_read_cell__fs + access_strike_read_held_cell__fs + access_strike_write_held_cell__fs + access_strike_closed__fs + access_strike_local_gate__fs) :.0f }} | least of the five | extracted cell, schematic periphery |
| lowest held bitline, read and write | at least 85% of vdd | {{ min(held_bitline_read__tt, held_bitline_write__tt, held_bitline_read__ss, held_bitline_write__ss, held_bitline_read__ff, held_bitline_write__ff, held_bitline_read__sf, held_bitline_write__sf, held_bitline_read__fs, held_bitline_write__fs) :.1f }}% | least of the five | extracted cell, schematic periphery |
| read column's lowest bitline above the flip level | at least 100 mV | {{ min(read_column_margin__tt, read_column_margin__ss, read_column_margin__ff, read_column_margin__sf, read_column_margin__fs) :.0f }} mV | least of the five | extracted cell, schematic periphery |
| written column's strike cases (stretch, a stated window) | | {{ min(access_strike_write_column__tt, access_strike_write_column__ss, access_strike_write_column__ff, access_strike_write_column__sf, access_strike_write_column__fs) :.0f }} of 4 (least of the five); below the flip level {{ min(exposure_write_column_flip__tt, exposure_write_column_flip__ss, exposure_write_column_flip__ff, exposure_write_column_flip__sf, exposure_write_column_flip__fs) :.2f }} to {{ max(exposure_write_column_flip__tt, exposure_write_column_flip__ss, exposure_write_column_flip__ff, exposure_write_column_flip__sf, exposure_write_column_flip__fs) :.2f }} ns a write | tt, ss, ff, sf, fs | extracted cell, schematic periphery |
| write pulse over the shortest that writes | at least 1 (design target 2, pending) | {{ min(write_pulse_delivered__tt, write_pulse_delivered__ss, write_pulse_delivered__ff, write_pulse_delivered__sf, write_pulse_delivered__fs) :.2f }} | least of the five | extracted column, schematic periphery |
| earliest DOUT change after the clock edge (stretch) | | {{ min(dout_earliest_change__tt, dout_earliest_change__ss, dout_earliest_change__ff, dout_earliest_change__sf, dout_earliest_change__fs) :.2f }} ns | least of the five | extracted array, schematic periphery |
| input capacitance, CLK and each latched input (stretch) | | {{ input_cap_clk__tt :.2f }} and {{ input_cap_latched__tt :.2f }} fF | tt | schematic |
| array bounding box (signoff/array16.toml) | at most 4,300 um² | {{ array16_array_area :,.0f }} um² | geometry | drawn array |
| stack separation (signoff/bitcell.toml) | at least 1 um | {{ bitcell_stack_separation :.2f }} um | geometry | drawn cell |
| self-test bench, both modes: failures, addresses, unknown outputs after reset | 0, 256, 0 | {{ bist_failures :.0f }}, {{ bist_addresses :.0f }}, {{ bist_reset :.0f }} | once | RTL in Icarus |
| deceptive read-disturb missed by March C- (listed miss) and by March SS | March SS 0 | {{ bist_march_c_deceptive :.0f }} and {{ bist_march_ss_deceptive :.0f }} | once | RTL in Icarus |
| controller through the stock flow: violations, setup and hold slack | 0 violations, no negative slack at 10 ns and 5% derate | {{ flow_violations :.0f }}; setup {{ flow_setup_slow :.3f }} ns (slow), {{ flow_setup_fast :.3f }} (fast); hold {{ flow_hold_slow :.3f }} (slow), {{ flow_hold_fast :.3f }} (fast) | kit's slow and fast Liberty | routed |
