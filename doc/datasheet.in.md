# sram256 datasheet

sram256 is a 256 x 1 synchronous SRAM macro on IHP SG13G2 with sg13_lv devices, for a configuration store that must keep every bit when any one device of a cell is struck on. Each cell is a stacked 10T latch, whose pull-ups and pull-downs are each two devices in series, so a struck device only shares charge between a storage node and the middle node of its stack. A self-test controller (rtl/march_bist.sv) runs March C- or March SS over the whole array and raises a pass flag at the end.

Every figure here comes from {{ run }}, unless its line names another run. The source column says what was simulated:

- extracted: the drawn bitcell or array16, extracted by Magic through signoff (capacitance only), with the periphery (ctrl, replica, rowdec, prech_wd, colmux, sense_amp) as hand-written schematic;
- schematic: the periphery block alone as schematic;
- model: the Python model (model/), whose parameters come from block simulations at the same corner in the same run, with the extracted cell;
- RTL and routed: the controller in Icarus, and after the kit's stock OpenROAD flow.

## Ports

| port | direction | function |
|---|---|---|
| CLK | in | a rising edge starts an access, every cycle |
| RA[3:0], CA[3:0] | in | row and column, address = 16·RA + CA, taken at the rising edge |
| WE | in | 1 writes DIN, 0 reads |
| DIN | in | write data |
| DOUT | out | read data, held through writes and idle cycles until the next read |
| VDD, VSS | supply | 1.0 to 1.32 V |

Every rising edge of CLK is an access, since the macro has no enable. The input latches are open while CLK is low and close at the rising edge. A read's DOUT settles within the access time and then holds. Precharge is on whenever no access pulse is open, whatever the clock level.

## Operating conditions

| corner | process | supply | temperature |
|---|---|---|---|
| tt | typical | 1.2 V | 27 C |
| ss | slow NMOS, slow PMOS | 1.0 V | -40 C |
| ff | fast NMOS, fast PMOS | 1.32 V | 125 C |
| sf | slow NMOS, fast PMOS | 1.0 V | -40 C |
| fs | fast NMOS, slow PMOS | 1.0 V | 125 C |

The range crossings that no corner holds (ss and ff at 1.0 V and 125 C, ff at 1.32 V and -40 C, tt at 1.0 V and at 1.32 V) were run apart, outside CI, and every read, strike case and review check holds there (doc/crossings.md).

## Timing

| figure | limit | tt | ss | ff | sf | fs | source |
|---|---|---|---|---|---|---|---|
| correct reads, of 32 | 32 | {{ function__tt :.0f }} | {{ function__ss :.0f }} | {{ function__ff :.0f }} | {{ function__sf :.0f }} | {{ function__fs :.0f }} | extracted |
| clock to DOUT (ns) | 8 at ss | {{ tacc_tt :.2f }} | {{ tacc_ss :.2f }} | {{ tacc_ff :.2f }} | {{ tacc_sf :.2f }} | {{ tacc_fs :.2f }} | extracted |
| clock to DOUT (ns) | within 10% of the above | {{ model_tacc_tt :.2f }} | {{ model_tacc_ss :.2f }} | {{ model_tacc_ff :.2f }} | {{ model_tacc_sf :.2f }} | {{ model_tacc_fs :.2f }} | model |
| model error (%) | 10 | {{ 100 * (model_tacc_tt / tacc_tt - 1) :+.1f }} | {{ 100 * (model_tacc_ss / tacc_ss - 1) :+.1f }} | {{ 100 * (model_tacc_ff / tacc_ff - 1) :+.1f }} | {{ 100 * (model_tacc_sf / tacc_sf - 1) :+.1f }} | {{ 100 * (model_tacc_fs / tacc_fs - 1) :+.1f }} | |
| input setup to CLK rise (ns) | | {{ input_setup__tt :.2f }} | {{ input_setup__ss :.2f }} | {{ input_setup__ff :.2f }} | {{ input_setup__sf :.2f }} | {{ input_setup__fs :.2f }} | schematic |
| input hold after CLK rise (ns) | | {{ input_hold__tt :.2f }} | {{ input_hold__ss :.2f }} | {{ input_hold__ff :.2f }} | {{ input_hold__sf :.2f }} | {{ input_hold__fs :.2f }} | schematic |
| earliest DOUT change after CLK rise (ns) | | {{ dout_earliest_change__tt :.2f }} | {{ dout_earliest_change__ss :.2f }} | {{ dout_earliest_change__ff :.2f }} | {{ dout_earliest_change__sf :.2f }} | {{ dout_earliest_change__fs :.2f }} | extracted |
| input capacitance, CLK (fF) | | {{ input_cap_clk__tt :.2f }} | {{ input_cap_clk__ss :.2f }} | {{ input_cap_clk__ff :.2f }} | {{ input_cap_clk__sf :.2f }} | {{ input_cap_clk__fs :.2f }} | schematic |
| input capacitance, each latched input (fF) | | {{ input_cap_latched__tt :.2f }} | {{ input_cap_latched__ss :.2f }} | {{ input_cap_latched__ff :.2f }} | {{ input_cap_latched__sf :.2f }} | {{ input_cap_latched__fs :.2f }} | schematic |
| write pulse over the shortest that writes | 1 | {{ write_pulse_delivered__tt :.2f }} | {{ write_pulse_delivered__ss :.2f }} | {{ write_pulse_delivered__ff :.2f }} | {{ write_pulse_delivered__sf :.2f }} | {{ write_pulse_delivered__fs :.2f }} | extracted column |

- Clock to DOUT runs from the clock pin's 50% to DOUT's 50% with 20 fF on DOUT, and is the slowest of the macro bench's 32 reads (the checkerboard and its inverse on the 16 diagonal addresses, every read moving DOUT).
- A negative setup means that an input may still change shortly after the rising edge. The setup and hold come from the control's input latch (benches/setup.sp), the same for all ten latched inputs (RA[3:0], CA[3:0], WE, DIN), by bisection to 4 ps. Both are timed between the 50% crossings of CLK and the input at the pins, and the row input_timing_at_pins holds each result to the skew that the pins see in a run at that result.
- The shortest clock period at ss (1.0 V, -40 C) is 6 ns, and at that period the clock may be high or low for as little as 1 ns (`make min-period` on commit 211e7bd, schematic periphery, doc/timing.md). The inputs there change at the falling clock edge. The earliest DOUT change is the least time from a clock edge to DOUT leaving its level by 10% of vdd over every cycle of the macro bench, and DOUT holds its old value at least {{ dout_earliest_change__ff :.2f }} ns after the edge at ff.
- Input capacitance is the charge that each pin draws through 1 kOhm over a 100 ps edge, over vdd, the larger of rise and fall, with the latches open (benches/input_cap.sp).
- The model adds t_clk→WL, t_WL→SAE and t_SAE→DOUT. Each parameter comes from a deck of one block with its load (ctrl, rowdec, the local gate, colmux, the replica and the sense amplifier), and the replica bitline's fall is the integral of C_RBL dV over the replica cells' read current swept against the bitline voltage; no deck holds the read path whole (model/access.py, doc/notes/model-access.md).
- The write pulse is ended by a timer of its own. The design's target of twice the shortest pulse that writes (the stretch row write_pulse_margin) is not met at sf and ss on the extracted cell (signoff/pending, write_pulse_margin). Every write of the macro bench completes on the cell without mismatch; no timed write was run on cells with mismatch. The shortest pulse is found on the nominal extracted cell driven by the delivered bitlines and local wordline, with the wordline's fall moved earlier.

![access time per corner](datasheet_access.png)

## Power

| figure | limit | value | condition | source |
|---|---|---|---|---|
| energy per read, mean over the macro bench's 32 reads | 1.5 pJ | {{ energy_read :.3f }} pJ | tt, 10 ns cycle | extracted |
| energy per write, mean over the macro bench's 32 writes | 1.5 pJ | {{ energy_write :.3f }} pJ | tt, 10 ns cycle | extracted |
| array standby current | 1 uA | {{ standby :.3f }} uA | ff, 1.32 V, 125 C, gate current included | extracted array |

Energy is the supply's charge over one 10 ns cycle times the supply, averaged over the macro bench's reads and writes, with every net between blocks carrying its estimated wire of 0.2 fF/um over the length it runs (cells/sram256.spice). A single read costs more than the mean when more of its address bits change. A read costs more than a write because the replica fires in reads only, and because the three held cells of the open group draw their read current while the local wordline is open. The macro bench's run at tt takes these figures at a 20 ps step limit (80 ps at the other corners): on the design of commit c70fc9a the mean read was 1.4920 pJ at 80 ps, 1.5025 at 40 ps, 1.5006 at 20 ps and 1.4966 at 10 ps, and on the design of commit 8bf6159 1.4866 at 20 ps and 1.4826 at 10 ps (ngspice on the bench's tt deck, doc/notes/energy-step-limit.md), so the figure at 20 ps stands about 4 fJ above a finer step's.

The whole macro, periphery included, draws {{ macro_leakage :.2f }} uA idle at ff (1.32 V, 125 C) with the clock and every input low (benches/macro_idle.sp, extracted array, schematic periphery), against the array's {{ standby :.3f }} uA in the standby row.

## Power-up

The macro has no reset pin. After the supply ramps from 0 V with CLK held low, it reaches idle by itself, with precharge on, every wordline low and no access pulse open. A ramp lets the simulator choose the start, so the benches also start with the supply up and the access pulse flop forced open, with WE latched 0 (a read) or 1 (a write). A read pulse that opens with unprecharged data lines ends on the read timer, and a write pulse on the write timer. Each run gives two idle cycles of 10 ns with CLK low, then writes two addresses and reads them back.

| figure | limit | ss | ff | source |
|---|---|---|---|---|
| highest wordline before the first edge, ramp (% of vdd) | 10 | {{ powerup_ramp_wordlines_low__ss :.3f }} | {{ powerup_ramp_wordlines_low__ff :.3f }} | extracted array |
| lowest bitline, data line or replica bitline before the first edge, ramp (% of vdd) | 90 | {{ powerup_ramp_precharged__ss :.2f }} | {{ powerup_ramp_precharged__ff :.2f }} | extracted array |
| good reads of 2 after the ramp | 2 | {{ powerup_ramp_reads__ss :.0f }} | {{ powerup_ramp_reads__ff :.0f }} | extracted array |
| highest wordline before the first edge, read pulse forced open (% of vdd) | 10 | {{ powerup_read_start_wordlines_low__ss :.3f }} | {{ powerup_read_start_wordlines_low__ff :.3f }} | extracted array |
| lowest line before the first edge, read pulse forced open (% of vdd) | 90 | {{ powerup_read_start_precharged__ss :.2f }} | {{ powerup_read_start_precharged__ff :.2f }} | extracted array |
| good reads of 2, read pulse forced open | 2 | {{ powerup_read_start_reads__ss :.0f }} | {{ powerup_read_start_reads__ff :.0f }} | extracted array |
| forced read pulse open for (ns) | | {{ powerup_read_start_pulse__ss :.2f }} | {{ powerup_read_start_pulse__ff :.2f }} | extracted array |
| highest wordline before the first edge, write pulse forced open (% of vdd) | 10 | {{ powerup_write_start_wordlines_low__ss :.3f }} | {{ powerup_write_start_wordlines_low__ff :.3f }} | extracted array |
| lowest line before the first edge, write pulse forced open (% of vdd) | 90 | {{ powerup_write_start_precharged__ss :.2f }} | {{ powerup_write_start_precharged__ff :.2f }} | extracted array |
| good reads of 2, write pulse forced open | 2 | {{ powerup_write_start_reads__ss :.0f }} | {{ powerup_write_start_reads__ff :.0f }} | extracted array |
| idle after a forced start (ns) | | {{ max(powerup_read_start_idle__ss, powerup_write_start_idle__ss) :.1f }} | {{ max(powerup_read_start_idle__ff, powerup_write_start_idle__ff) :.1f }} | extracted array |

- The ramp takes 200 ns. The macro is idle once the supply is within 10% of its final level, since precharge and the wordlines follow the supply up.
- The first read after power-up is judged at its strobe, because DOUT's level after power-up is not defined. The second must move DOUT.
- CI runs these at the cold and hot ends. tt, sf and fs are run by `make powerup-corners` and quoted in the README.

## Cell margins

| figure | limit | tt | ss | ff | sf | fs | source |
|---|---|---|---|---|---|---|---|
| read SNM mean, 1.0 V (mV) | | {{ rsnm_mean_tt :.1f }} | {{ rsnm_mean_ss :.1f }} | {{ rsnm_mean_ff :.1f }} | {{ rsnm_mean_sf :.1f }} | {{ rsnm_mean_fs :.1f }} | extracted, 200 runs |
| read SNM sigma, 1.0 V (mV) | | {{ rsnm_sigma_tt :.2f }} | {{ rsnm_sigma_ss :.2f }} | {{ rsnm_sigma_ff :.2f }} | {{ rsnm_sigma_sf :.2f }} | {{ rsnm_sigma_fs :.2f }} | extracted, 200 runs |
| read SNM mean - 4 sigma, 1.0 V (mV) | 50 | {{ rsnm_mean_tt - 4 * rsnm_sigma_tt :.1f }} | {{ rsnm_mean_ss - 4 * rsnm_sigma_ss :.1f }} | {{ rsnm_mean_ff - 4 * rsnm_sigma_ff :.1f }} | {{ rsnm_mean_sf - 4 * rsnm_sigma_sf :.1f }} | {{ rsnm_mean_fs - 4 * rsnm_sigma_fs :.1f }} | extracted |
| read SNM mean - 4 sigma, 0.9 V (mV) | 50 (stretch) | {{ rsnm09_mean_tt - 4 * rsnm09_sigma_tt :.1f }} | {{ rsnm09_mean_ss - 4 * rsnm09_sigma_ss :.1f }} | {{ rsnm09_mean_ff - 4 * rsnm09_sigma_ff :.1f }} | {{ rsnm09_mean_sf - 4 * rsnm09_sigma_sf :.1f }} | {{ rsnm09_mean_fs - 4 * rsnm09_sigma_fs :.1f }} | extracted |
| write margin mean, 1.0 V (mV) | | {{ wm_mean_tt :.1f }} | {{ wm_mean_ss :.1f }} | {{ wm_mean_ff :.1f }} | {{ wm_mean_sf :.1f }} | {{ wm_mean_fs :.1f }} | extracted, 200 runs |
| write margin sigma, 1.0 V (mV) | | {{ wm_sigma_tt :.2f }} | {{ wm_sigma_ss :.2f }} | {{ wm_sigma_ff :.2f }} | {{ wm_sigma_sf :.2f }} | {{ wm_sigma_fs :.2f }} | extracted, 200 runs |
| write margin mean - 4 sigma, 1.0 V (mV) | 100 | {{ wm_mean_tt - 4 * wm_sigma_tt :.1f }} | {{ wm_mean_ss - 4 * wm_sigma_ss :.1f }} | {{ wm_mean_ff - 4 * wm_sigma_ff :.1f }} | {{ wm_mean_sf - 4 * wm_sigma_sf :.1f }} | {{ wm_mean_fs - 4 * wm_sigma_fs :.1f }} | extracted |
| read SNM sigma, 1.0 V (mV) | within 20% of 200 runs | {{ model_rsnm_sigma_tt :.2f }} | {{ model_rsnm_sigma_ss :.2f }} | {{ model_rsnm_sigma_ff :.2f }} | {{ model_rsnm_sigma_sf :.2f }} | {{ model_rsnm_sigma_fs :.2f }} | model |
| write margin sigma, 1.0 V (mV) | within 20% of 200 runs | {{ model_wm_sigma_tt :.2f }} | {{ model_wm_sigma_ss :.2f }} | {{ model_wm_sigma_ff :.2f }} | {{ model_wm_sigma_sf :.2f }} | {{ model_wm_sigma_fs :.2f }} | model |

- The read SNM is the lesser lobe of the butterfly, with the wordline high and both bitlines at the supply. The write margin is the supply less the wordline voltage that flips the cell, with the stored 1's bitline pulled to 0 through the write path.
- The 200 runs draw the kit's mismatch of threshold, mobility, width and length on every device with fixed seeds. The model's sigma adds each extracted device's sensitivity to the same four terms (model/failure.py, doc/notes/model-failure.md).
- The bitline split at sense enable at ss is {{ bl_split_ss :.0f }} mV, against a sense amplifier offset of {{ sa_offset_mean_ss :.1f }} mV mean and {{ sa_offset_sigma_ss :.1f }} mV sigma (200 runs, schematic), which leaves {{ bl_split_ss - abs(sa_offset_mean_ss) - 4 * sa_offset_sigma_ss :.0f }} mV beyond the mean's size and 4 sigma.

The failure probability of one cell is P = Φ(-μ/σ), from the model's margin and sigma at each supply. At 1.0 V it is about 10^{{ model_log10_p_read_1v0 :.0f }} for a read and 10^{{ model_log10_p_write_1v0 :.0f }} for a write at tt. The model puts a cell of the 256 at risk only far below the supply range, at 0.2 V, where the controller's bench plants the map that the model draws (tests/cases/failmap_low_supply.txt). At such a supply only the cell's margins are modelled, not the periphery.

![failure probability against supply](datasheet_failure.png)
![read butterfly](datasheet_butterfly.png)

## Single-event hardness

| figure | limit | tt | ss | ff | sf | fs | source |
|---|---|---|---|---|---|---|---|
| strike cases held, of 20 | 20 | {{ strike__tt :.0f }} | {{ strike__ss :.0f }} | {{ strike__ff :.0f }} | {{ strike__sf :.0f }} | {{ strike__fs :.0f }} | extracted cell |
| critical charge (fC) | 2 at ss (stretch) | {{ qcrit_every_corner__tt :.2f }} | {{ qcrit_every_corner__ss :.2f }} | {{ qcrit_every_corner__ff :.2f }} | {{ qcrit_every_corner__sf :.2f }} | {{ qcrit_every_corner__fs :.2f }} | extracted cell |
| critical charge (fC) | within 20% at ss | {{ model_qcrit__tt :.2f }} | {{ model_qcrit__ss :.2f }} | {{ model_qcrit__ff :.2f }} | {{ model_qcrit__sf :.2f }} | {{ model_qcrit__fs :.2f }} | model |
| C_Q/C_X, NMOS stack | at least 3 (design target, stretch row cq_over_cx_nmos) | {{ cq_over_cx_nmos__tt :.2f }} | {{ cq_over_cx_nmos__ss :.2f }} | {{ cq_over_cx_nmos__ff :.2f }} | {{ cq_over_cx_nmos__sf :.2f }} | {{ cq_over_cx_nmos__fs :.2f }} | extracted cell |
| C_Q/C_X, PMOS stack | at least 3 (design target, stretch row cq_over_cx_pmos) | {{ cq_over_cx_pmos__tt :.2f }} | {{ cq_over_cx_pmos__ss :.2f }} | {{ cq_over_cx_pmos__ff :.2f }} | {{ cq_over_cx_pmos__sf :.2f }} | {{ cq_over_cx_pmos__fs :.2f }} | extracted cell |
| storage node after a strike (% of supply) | | {{ model_vq_after_strike__tt :.1f }} | {{ model_vq_after_strike__ss :.1f }} | {{ model_vq_after_strike__ff :.1f }} | {{ model_vq_after_strike__sf :.1f }} | {{ model_vq_after_strike__fs :.1f }} | model |

- A strike case turns one of the cell's 10 devices fully on for 1 ns through a twin of its own size, in either stored state, with the bitlines precharged and the off stack's middle nodes preset to their worst levels. The cell keeps its state in all 20 cases at every corner.
- At tt, C_Q is {{ node_cq_n :.2f }} fF and C_X {{ node_cx_n :.2f }} fF on the NMOS stack, and {{ node_cq_p :.2f }} fF and {{ node_cx_p :.2f }} fF on the PMOS stack (1 GHz small signal in hold, the side with the lesser ratio). A struck device then leaves the storage node at C_Q/(C_Q + C_X) of its level before the on stack restores it ("Novel SEU hardened PD SOI SRAM cell", section 3).
- The critical charge is the least charge of a Gaussian current (10 ps centre, 2 ps width) into a storage node that flips the cell, the least of both nodes in both states. The model takes it as C_Q times the swing to the opposite inverter's trip point plus the restoring current over the flip time (model/upset.py, doc/notes/model-upset.md).

### During an access

An access opens the local wordline of one group of four columns. Only the addressed column's precharge turns off; the other three columns of the group (held) keep their precharge through the access, so their accessed cells sit in the read condition with the bitline held near vdd, and the twelve columns of the other groups (closed) stay precharged with their cells closed. The column mux stays open until the access pulse ends, and a clamp stops the read column's bitline near vdd - Vtn. The access-phase strike bench (benches/access_strike.sp) strikes cells in every phase: a cell in another row of a held, read or written column on either access device, in both states, from the moment its low bitline falls through the flip level (or across its lowest point if it never does); the read cell and the accessed cell of a held column from the wordline's rise on the access device beside the 0 and both pull-ups of the 0 side; the accessed row's cell of a closed group; and another row's local gate pull-up in the open group.

| figure | tt | ss | ff | sf | fs | source |
|---|---|---|---|---|---|---|
| held column in a read, held of 4 | {{ access_strike_read_held__tt :.0f }} | {{ access_strike_read_held__ss :.0f }} | {{ access_strike_read_held__ff :.0f }} | {{ access_strike_read_held__sf :.0f }} | {{ access_strike_read_held__fs :.0f }} | extracted cell, schematic periphery |
| held column in a write, held of 4 | {{ access_strike_write_held__tt :.0f }} | {{ access_strike_write_held__ss :.0f }} | {{ access_strike_write_held__ff :.0f }} | {{ access_strike_write_held__sf :.0f }} | {{ access_strike_write_held__fs :.0f }} | extracted cell, schematic periphery |
| read column, held of 4 | {{ access_strike_read_column__tt :.0f }} | {{ access_strike_read_column__ss :.0f }} | {{ access_strike_read_column__ff :.0f }} | {{ access_strike_read_column__sf :.0f }} | {{ access_strike_read_column__fs :.0f }} | extracted cell, schematic periphery |
| read cell, held of 6 | {{ access_strike_read_cell__tt :.0f }} | {{ access_strike_read_cell__ss :.0f }} | {{ access_strike_read_cell__ff :.0f }} | {{ access_strike_read_cell__sf :.0f }} | {{ access_strike_read_cell__fs :.0f }} | extracted cell, schematic periphery |
| accessed cell of a held column in a read, held of 6 | {{ access_strike_read_held_cell__tt :.0f }} | {{ access_strike_read_held_cell__ss :.0f }} | {{ access_strike_read_held_cell__ff :.0f }} | {{ access_strike_read_held_cell__sf :.0f }} | {{ access_strike_read_held_cell__fs :.0f }} | extracted cell, schematic periphery |
| accessed cell of a held column in a write, held of 6 | {{ access_strike_write_held_cell__tt :.0f }} | {{ access_strike_write_held_cell__ss :.0f }} | {{ access_strike_write_held_cell__ff :.0f }} | {{ access_strike_write_held_cell__sf :.0f }} | {{ access_strike_write_held_cell__fs :.0f }} | extracted cell, schematic periphery |
| accessed row's cell in a closed group, held of 1 | {{ access_strike_closed__tt :.0f }} | {{ access_strike_closed__ss :.0f }} | {{ access_strike_closed__ff :.0f }} | {{ access_strike_closed__sf :.0f }} | {{ access_strike_closed__fs :.0f }} | extracted cell, schematic periphery |
| local gate pull-up of another row, held of 1 | {{ access_strike_local_gate__tt :.0f }} | {{ access_strike_local_gate__ss :.0f }} | {{ access_strike_local_gate__ff :.0f }} | {{ access_strike_local_gate__sf :.0f }} | {{ access_strike_local_gate__fs :.0f }} | extracted cell, schematic periphery |
| written column, held of 4 | {{ access_strike_write_column__tt :.0f }} | {{ access_strike_write_column__ss :.0f }} | {{ access_strike_write_column__ff :.0f }} | {{ access_strike_write_column__sf :.0f }} | {{ access_strike_write_column__fs :.0f }} | extracted cell, schematic periphery |
| lowest held bitline in a read (% of vdd, at least 85) | {{ held_bitline_read__tt :.1f }} | {{ held_bitline_read__ss :.1f }} | {{ held_bitline_read__ff :.1f }} | {{ held_bitline_read__sf :.1f }} | {{ held_bitline_read__fs :.1f }} | extracted cell, schematic periphery |
| lowest held bitline in a write (% of vdd, at least 85) | {{ held_bitline_write__tt :.1f }} | {{ held_bitline_write__ss :.1f }} | {{ held_bitline_write__ff :.1f }} | {{ held_bitline_write__sf :.1f }} | {{ held_bitline_write__fs :.1f }} | extracted cell, schematic periphery |
| read column's lowest bitline above the flip level (mV, at least 100) | {{ read_column_margin__tt :.0f }} | {{ read_column_margin__ss :.0f }} | {{ read_column_margin__ff :.0f }} | {{ read_column_margin__sf :.0f }} | {{ read_column_margin__fs :.0f }} | extracted cell, schematic periphery |
| written column's bitline below vdd/2 (ns) | {{ exposure_write_column__tt :.2f }} | {{ exposure_write_column__ss :.2f }} | {{ exposure_write_column__ff :.2f }} | {{ exposure_write_column__sf :.2f }} | {{ exposure_write_column__fs :.2f }} | extracted cell, schematic periphery |
| written column's bitline below the flip level (ns) | {{ exposure_write_column_flip__tt :.2f }} | {{ exposure_write_column_flip__ss :.2f }} | {{ exposure_write_column_flip__ff :.2f }} | {{ exposure_write_column_flip__sf :.2f }} | {{ exposure_write_column_flip__fs :.2f }} | extracted cell, schematic periphery |
| bitline level below which a struck access device writes the cell (mV) | {{ access_strike_flip_level__tt :.0f }} | {{ access_strike_flip_level__ss :.0f }} | {{ access_strike_flip_level__ff :.0f }} | {{ access_strike_flip_level__sf :.0f }} | {{ access_strike_flip_level__fs :.0f }} | extracted cell, schematic periphery |

- The cells exposed in an access are the 15 other cells of the written column that store 1 beside the bitline that the write driver holds at 0 V, each only to a strike on that one access device, and only for the window in the table. Every lost case is that device: a cell's access devices are single, so no periphery can close this window, and it lasts for every write with any wordline.
- No cell outside the written column is exposed: every case in the held columns, the read column, a closed group and the local gates held at every corner, and so did every cell held in the read condition.
- Before the wordline was divided, each access drained one bitline in all 15 half-selected columns and a read lost 2 of 4 half-selected cases at every corner (doc/strike_bitline_low.md, commit 29df412).
- Idle cycles have no window: precharge is on whenever no access pulse is open.

![upset against charge](datasheet_upset.png)

## Self-test

march_bist runs one of two March tests over all 256 addresses, one operation a clock cycle, chosen by mode at start: March C- (mode 0), ⇕(w0); ⇑(r0,w1); ⇑(r1,w0); ⇓(r0,w1); ⇓(r1,w0); ⇕(r0), 2,560 operations, or March SS (mode 1, "March SS: A Test for All Static Simple RAM Faults"), ⇕(w0); ⇑(r0,r0,w0,r0,w1); ⇑(r1,r1,w1,r1,w0); ⇓(r0,r0,w0,r0,w1); ⇓(r1,r1,w1,r1,w0); ⇕(r0), 5,632 operations, which reads each cell twice before writing it. It shares the macro's clock, launches RA, CA, WE and DIN from the falling edge and compares DOUT at the edge after each read.

| port | direction | function |
|---|---|---|
| clk | in | the macro's clock |
| rst_n | in | active low, asserted asynchronously, released in step with clk |
| start | in | a rising edge begins a run; ignored while a run is in progress |
| mode | in | 0 March C-, 1 March SS, sampled at the edge that takes start |
| done | out | high from the edge that judges the last read until the next start |
| pass | out | high with done when every read of the run was right; low in reset and throughout a run |
| ra[3:0], ca[3:0], we, din | out | to the macro's RA, CA, WE and DIN |
| dout | in | from the macro's DOUT |

| figure | limit | value | source |
|---|---|---|---|
| bench failures, planted memory faults included | 0 | {{ bist_failures :.0f }} | RTL |
| addresses written and read | 256 | {{ bist_addresses :.0f }} | RTL |
| output bits unknown after reset | 0 | {{ bist_reset :.0f }} | RTL |
| deceptive read-disturb missed by March C- (listed miss) | | {{ bist_march_c_deceptive :.0f }} | RTL |
| deceptive read-disturb missed by March SS | 0 | {{ bist_march_ss_deceptive :.0f }} | RTL |
| routing and antenna violations | 0 | {{ flow_violations :.0f }} | routed |
| clock period | 10 ns | {{ flow_period :.0f }} ns | routed |
| derate, early and late | 5% | {{ flow_derate :.0f }}% | routed |
| setup slack, slow and fast | 0 | {{ flow_setup_slow :.3f }} ns, {{ flow_setup_fast :.3f }} ns | routed |
| hold slack, slow and fast | 0 | {{ flow_hold_slow :.3f }} ns, {{ flow_hold_fast :.3f }} ns | routed |

- The bench runs the controller in both modes against a behavioural model of the macro (DOUT unknown from 1 ns after a read's edge until the 8 ns access limit, and held otherwise), fault-free and with planted stuck-at, transition, coupling and address-decoder faults, a coupling fault that only the last read sees, a deceptive read-disturb (a read that returns the stored value and flips the cell afterwards) and the model's low-supply fault map. Both modes flag every one, except the deceptive read-disturb under March C-, which never reads a cell twice before writing it. That miss stays in the bench as a listed miss (signoff/pending, bist_march_c_deceptive).
- pass is checked low on every cycle of a run before done, and at done equal to whether every read was right. Every output is checked known and low from reset release to start.
- The flow's corners are the kit's Liberty corners, slow at 1.08 V and 125 C and fast at 1.32 V and -40 C. The kit has no Liberty below 1.08 V, so the controller's timing at the macro's 1.0 V floor is not signed off.
- The flow constrains DOUT to arrive 8 ns after the edge (the access limit) and holds RA, CA, WE and DIN 2.5 ns on either side of the macro's rising edge, far beyond the setup and hold above.

## Layout

The cell is drawn to the kit's ordinary rules at a pitch of 8.01 x 1.85 um (14.8 um²). The array of 16 x 16 cells, mirrored in rows and columns, holds its 64 local wordline gates in two strips of 4.56 um, each serving the groups on either side, and measures 137.5 x 30.5 um (4,196 um² bounding box, the figure array16.area_um2 of signoff/array16.toml in the same run). The kit's KLayout DRC deck (front-end and back-end rules, off-grid, angle, pin, forbidden-layer and recommended rules) and its maximal rule deck find no error in either block. Antenna and density rules are not run on them. The two devices of every stack sit in separate active regions, 1.05 um apart for the NMOS stacks and 1.18 um for the PMOS stacks, so that one strike can't turn on both (separation bench of signoff/bitcell.toml in the same run).

![bitcell](bitcell.png)
![array16](array16.png)

The curves are drawn by doc/datasheet_plots.py and the tables filled by doc/datasheet.py, both from the run's spec/values.csv.

## Deliverables

| view | state |
|---|---|
| schematic of every block | exists |
| bitcell and array16, drawn and extracted | exists |
| datasheet | exists, periphery figures from schematic |
| Python model of access, failure and upset | exists |
| RTL of the self-test (March C- and March SS) | exists |
| drawn periphery, macro GDS, LEF | not yet |
| Liberty, Verilog model of the macro, CDL | not yet |

The macro can't be placed until its periphery is drawn.
