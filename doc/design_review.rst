Design review findings
======================

The plan of the macro was reviewed twice before and during the first cut, the
first cut once as built, the plan for the drawn core once more, and then the
built specification and the plan beyond it.
Each finding below was worked as a concrete failing case. The table keeps the
fix we carry and the run that shows it, so a later change can be checked
against the same case. Severity follows the review (serious findings can lose
data or hide a fault, minor ones weaken a measurement).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A write pulse taken from the read replica ends before the low node has
       risen through the two series PMOS at fs.
     - serious
     - Writes end on a delay chain of their own in ctrl, sized against the
       flip time at fs. The read replica never ends a write.
     - write_time bench, ``write_pulse_delivered`` and ``write_pulse_margin``
       at every corner. The macro bench prints ``write_q_at_close_mv``, the
       written cell's q - qb when its wordline closes
       (``written_at_wordline_close``).
   * - R2
     - SAE fired in writes, so DOUT followed DIN.
     - serious
     - The StrongARM clock is SAE gated by WEQ inside sense_amp. The ungated
       SAE still closes the read's wordline.
     - macro bench, ``dout_changes_in_writes`` must be 0
       (``dout_holds_in_writes``).
   * - R3
     - Two reads pass with a dead sense amplifier because DOUT already holds
       the value.
     - serious
     - The inverse pass reads in falling order, DOUT starts opposite to the
       first read, and a read counts only with exactly one DOUT edge in its
       own cycle in the right direction.
     - macro bench ``good_reads`` (32 of 32), and
       ``test_read_without_its_own_edge_is_not_good`` in
       tests/test_macro_measure.py.
   * - R4
     - Wordline and column opened on the old address.
     - serious
     - WLEN follows a dummy flop of the same kind as the address flops and a
       copy of the predecoder. The column decoder is gated by WLEN.
     - macro bench ``disturbed_cells`` over all 256 cells
       (``no_disturbed_cells``) and ``wl_unselected_max_pct``
       (``unselected_wordlines_low``), every corner.
   * - R5
     - Bitlines left low after a write, or floating with the clock held high.
     - serious
     - The access pulse ends on its own end condition, whatever the clock
       level, and precharge is on whenever no pulse is open.
     - macro bench holds the clock high for 40 ns at the write of row 10,
       column 5 and prints ``idle_bl_min_pct``, the lowest bitline from one
       period after the edge until the clock falls (``precharge_with_clock_high``).
   * - R6
     - strike.held reached 20 without any strike acting, because the PMOS
       stack's middle node started at 0 V.
     - serious
     - Each strike case starts from an operating point with the off stack's
       middle nodes preset to their worst levels, and prints its storage-node
       excursion.
     - strike bench at every corner, and the planted layout fault
       tests/faults/middle_node_bridge.patch (signoff/bitcell.toml), a metal1
       strap that shorts xn to q, which must drop ``strike.held`` below 20.
   * - R7
     - The standby budget left out gate tunnelling of the on pull-down stack.
     - serious
     - The budget counts gate current. The pull-down gate area is sized
       against it.
     - standby bench at ff prints ``i_ua`` and the gate current of one on
       pull-down.
   * - R8
     - With both bitlines at vdd the write margin has no flip point.
     - minor
     - The stored-1 side's bitline is driven to 0 through the write driver and
       mux devices.
     - margins bench ``wm_mv``, 200 runs, every corner.
   * - R9
     - A standby figure from i(VDD) alone misses the bitline leakage.
     - minor
     - ``i_ua`` is the VDD current plus the bitline currents.
     - standby bench at ff.
   * - R10
     - The whole signoff run did not fit its time aim.
     - serious
     - No fault aims at a macro row, the offset bench holds the sense
       amplifier alone, each mismatch sample is one short run. Still open:
       the extracted macro alone takes longer than the 30-minute aim
       (signoff/pending, ``ci_wall_time``).
     - README, bench minutes from the full signoff run.
   * - R11
     - Drawn blocks would get no DRC or LVS under kind models.
     - serious
     - bitcell and array16 each get a configuration of kind analog.
     - ``signoff run`` on signoff/bitcell.toml and signoff/array16.toml:
       drc, lvs, pex and the block's own row (strike, standby).
   * - R12
     - The model's sigma covered threshold mismatch only.
     - minor
     - Sensitivities of every extracted device to all four mismatch terms,
       with the sigmas read from the kit's file at run time; the read SNM's
       two lobes are linearised apart, since their minimum has no derivative.
     - goals ``model_rsnm_sigma_ratio_*`` and ``model_wm_sigma_ratio_*``
       (0.8 to 1.2 against the margins bench's 200 runs at each corner);
       tests/test_model_failure.py.
   * - R13
     - The critical-charge bench could test only the easy polarity.
     - minor
     - ``qcrit_fc`` is the least of q and qb in both states.
     - qcrit bench at ss.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Every diagonal access has row equal to column, so a CAQ flop fed from
       RA, or a full swap of RA and CA, passes every read and the final
       comparison.
     - serious
     - The macro bench also writes row 5, column 10 and row 10, column 5 with
       data opposite to their start state, then reads both.
     - macro bench ``apart_reads`` (``rows_apart_from_columns``, 2 of 2) and
       ``disturbed_cells``.
   * - S2
     - SAE restored precharge and ended its own pulse before a slow latch had
       decided.
     - serious
     - sense_amp raises SADONE once the StrongARM has resolved. ctrl keeps
       PREB high in a read until SADONE, so SAE can only fall after the
       decision.
     - sa_offset bench with the macro's SAE width and precharge order, the
       decision read from DOUT, 200 runs at ss.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The strike twins of the access devices (0.15 um) and of the PMOS
       (0.13 um long) were smaller than the devices they cross (0.2/0.13 and
       0.15/0.3 um), so the hardest strike was 25% weak.
     - serious
     - Every twin in benches/strike.sp has its device's model, w, l and ng.
     - tests/test_strike_twins.py fails when a twin and its device differ;
       strike at every corner in signoff/bitcell.toml and signoff/sram256.toml
       on the extracted cell.
   * - L2
     - 1.94 pJ a write and 1.72 pJ a read at tt against 1.5 pJ, with the
       drawn array still to add bitline capacitance.
     - serious
     - Input latches in place of ten flops, a write timer of three dynamic
       stages with no through-current, lighter control gates and precharge
       (doc/notes/macro-energy.md).
     - energy row at tt on the extracted array (signoff/sram256.toml).
   * - L3
     - A struck access device on the stored-1 side writes its cell while a
       write in another row holds that bitline at 0 V.
     - serious
     - None in the circuit. The datasheet states the window, and the write
       pulse is kept near twice the shortest pulse that writes (L4).
     - ``make strike-bitline-low`` (strike with BL held low through a write
       driver, tt and fs), recorded in doc/strike_bitline_low.md. Gates
       nothing.
   * - L4
     - The write pulse was 4.8 to 7.5 times the shortest pulse that writes.
     - minor
     - The timer's two long devices set the pulse near twice the shortest at
       sf, where the ratio is least, on the schematic cell (2.37). On the
       extracted cell the ratio is 1.51 at sf and 1.78 at ss, which holds the
       binding row and misses the design's target of 2 (signoff/pending,
       write_pulse_margin).
     - write_time ``pulse_ratio`` at every corner
       (``write_pulse_delivered`` and the stretch row ``write_pulse_margin``),
       and the planted circuit fault tests/faults/write_timer_short_nmos.patch.

Review of the plan for the drawn core
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - A fault patched into a drawn block's schematic never reaches a
       simulation once the block has its layout key.
     - serious
     - The cell's faults are slips in layout/bitcell.py, rebuilt by
       ``make layout``. The circuit faults are in ctrl and replica, which stay
       schematic; the replica's moves the model's read access.
     - faults check of signoff/bitcell.toml (stack_in_one_active,
       middle_node_bridge) and of signoff/sram256.toml (write_timer_short_nmos,
       replica_wordline_narrow, caught by ``model_read_access_budget``).
   * - P2
     - The standby bench probed a device of the array by its schematic name,
       which extraction renumbers, so the run gave no value.
     - serious
     - The gate current comes from a kit device of the pull-down's size on a
       source of its own in the same deck.
     - standby at ff on the extracted array (signoff/array16.toml and
       signoff/sram256.toml).
   * - P3
     - Nothing showed that the two devices of a stack are apart. A stack in
       one active region passes DRC, LVS and every strike case.
     - serious
     - benches/stack_separation.py finds the four stacks in the GDS, checks
       them against the netlist that the other benches simulate, and prints
       the least distance between their active regions.
     - rows ``stack_separation`` (at least 1 um) and ``stacks_found`` in
       signoff/bitcell.toml; tests/test_stack_separation.py; the planted
       fault tests/faults/stack_in_one_active.patch.
   * - P4
     - The corners never run ff at 1.0 V and 125 C, where the read margin is
       least and an access strike acts as a read.
     - serious
     - The crossings include ff at 1.0 V and 125 C.
     - ``make crossings``, recorded in doc/crossings.md.
   * - P5
     - CI's wall time would pass its aim with the extracted macro and two
       more configurations.
     - serious
     - The extracted macro was timed at tt before the layout keys landed, and
       ``make signoff`` runs the two short configurations beside sram256.
       Still open (signoff/pending, ``ci_wall_time``).
     - README, simulation cost and CI wall time.

Review of the built specification
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - Every access opens a cell in all 16 columns. In the 15 half-selected
       columns the accessed row's cell drains one bitline towards 0 V while
       precharge is off, in reads and writes alike, so a struck access device
       beside a stored 1 in another cell of such a column writes it.
     - serious
     - Closed by the divided wordline with column-wise precharge: an access
       opens one group of four columns, the other three columns of the group
       stay precharged above 85% of vdd and the other twelve stay closed.
       Before it, timed by the flip level, the bench held 2 of 4 half-selected
       cases in reads at every corner (commit 29df412).
     - ``access_strike`` at every corner, gating rows ``access_strike_read_held``,
       ``access_strike_write_held``, ``access_strike_closed``,
       ``held_bitline_read`` and ``held_bitline_write`` (the ``.ci/run`` of 9314c41);
       doc/strike_bitline_low.md.
   * - H2
     - Power-up was never simulated. A pulse flop that powers up set with WE
       latched 0 leaves the data lines unprecharged, so SADONE never rises
       and the read pulse waits on leakage.
     - serious
     - A read timer in ctrl, built like the write timer and started in
       reads once SAE is up, ends a read whose sense amplifier never
       decides. Its delay from SAE is at least 2.4 times SAE to SADONE with a
       5 mV split at ss, sf and fs, so a normal read still ends on SADONE
       (doc/notes/ctrl-powerup-read.md).
     - ``powerup_ramp``, ``powerup_read_start`` and ``powerup_write_start``
       benches, rows ``powerup_*`` at ss and ff in CI, and tt, sf and fs by ``make powerup-corners``.
   * - M1
     - Two of the model's three access terms are measured on a deck that
       holds the macro's whole read path.
     - serious
     - Each parameter comes from a deck of one block with its load: ctrl,
       rowdec, the local gate, colmux, the replica and the sense amplifier.
       The replica bitline's fall is the integral of C_RBL dV over the
       replica cells' read current swept against the bitline voltage, and
       the detector's delay comes from a ramp at the equation's slope
       (doc/notes/model-access.md). No deck holds the read path whole.
     - ``model_error_*`` goals (10%) on the new terms; stretch rows
       ``model_t_rwl_sae_eq_*`` and their goals (0.85 to 1.15) hold the
       replica term to the replica deck's transistors.
   * - M2
     - Four slips in the model pass its tests.
     - serious
     - Known answers with unequal lobes and a nonzero correlation, and each
       pick of a worst (lesser lobe, weaker read current, lesser stack
       level) tested with unequal values in both orders. Each of the four
       slips, applied to a scratch copy, failed the suite.
     - tests/test_model_failure.py, test_model_access.py,
       test_model_upset.py.
   * - M3
     - A read-disturb fault that returns the right value and flips the cell
       afterwards passes March C- unseen.
     - serious
     - An input ``mode`` selects March SS (22N), which reads each cell
       twice before writing it. The deceptive read-disturb is planted in
       the behavioural model and listed as March C-'s miss (signoff/pending,
       ``bist_march_c_deceptive``, kept in); March SS catches it.
     - bist bench, both modes: rows ``bist_march_ss_deceptive`` and
       ``bist_march_c_deceptive`` (stretch), ``bist_failures``.
   * - M4
     - The bist bench's fault map is copied from one local run, and its test
       regenerates it from the same copy.
     - minor
     - The model bench prints the five figures at 0.2 V that the map is
       drawn from, as stretch rows ``failmap_*`` at tt, and the test holds
       the committed parameters to the run that the datasheet names.
     - tests/test_model_failmap.py against tests/cases/datasheet_values.csv.
   * - M5
     - The self-test's pass flag reads pass before any read is judged.
     - serious
     - pass is set only at the edge that raises done, from the recorded
       mismatches and the last read's comparison; start clears it, and it
       is low in reset and through a run (doc/notes/bist-pass-flag.md).
     - bist bench: pass low on every cycle before done and equal to "every
       read right" at done in both modes; a coupling fault that only the
       last read sees; outputs known and low from reset release to start.
   * - C1
     - The extracted macro took 64 to 90 minutes a corner on a slower
       machine, so CI came near its 120-minute limit.
     - serious
     - KLU on the macro, write_time, standby and the model's column and
       read-path decks, a 1 ns step limit on the macro and power-up decks,
       coarser margins and sa_offset searches within stated tolerances, and
       the planted timer fault aimed at a one-run bench
       (doc/notes/simulation-cost-klu.md). The macro's time-out is 130
       minutes, twice its slowest run in the ``.ci/run`` of 9314c41. The two-thirds CPU aim of Q5 is not met (signoff/pending,
       ``ci_cpu_budget``).
     - doc/simulation_cost.md: ngspice's CPU minutes per bench from the run
       (doc/bench_cost.py), and the run's own CPU and wall time.
   * - D1
     - The macro can't be placed, and the documents don't say so.
     - minor
     - A deliverables table in the README and the datasheet names the views
       that exist and those that don't (drawn periphery, macro GDS, LEF,
       Liberty, Verilog model, CDL). The views themselves are still open.
     - README and datasheet, Deliverables.
   * - D2
     - The datasheet lacks what an integrator times against.
     - minor
     - Ten latched inputs. The shortest period (6 ns at ss) and high and low
       times (1 ns each at 6 ns) from ``make min-period`` on commit 211e7bd,
       recorded in doc/timing.md. Stretch rows for the earliest DOUT change
       (macro bench, every corner), each input's capacitance (input_cap) and
       the whole macro's leakage at ff (macro_idle). A timing diagram drawn
       by doc/timing_diagram.py from the 6 ns run of ``make min-period``.
     - doc/timing.md; rows ``dout_earliest_change``, ``input_cap_clk``,
       ``input_cap_latched``, ``macro_leakage`` from the next full run.
   * - D3
     - The DRC claim was wider than the run.
     - minor
     - The README and datasheet name the rule groups that run (the kit's
       front-end, back-end, off-grid, angle, pin, forbidden-layer and
       recommended rules and its maximal deck) and those that don't (antenna,
       density).
     - the drc logs of signoff/bitcell.toml and signoff/array16.toml.
   * - D4
     - The documents lean on a plan that a reader doesn't have.
     - minor
     - Each target is stated as the design's own, with its number and the
       row or pending key that holds it (C_Q/C_X of 3, the write pulse of
       twice the shortest, the first energy budget, the macro's CPU a
       corner, the model's read access of 4 ns at ss in
       ``model_read_access_budget``).
     - datasheet, doc/crossings.md, doc/notes.
   * - D5
     - The review table showed R10 and P5 as fixed while CI's aim was unmet,
       and runs outside CI named a date, not a commit.
     - minor
     - R10 and P5 are marked open with their pending key. The runs
       outside CI that the README and doc/strike_bitline_low.md quote name
       their commit. The range crossings' commit can't be found from the
       history, and doc/crossings.md says so. The README's results table is
       generated from the run's values by doc/datasheet.py and held to them
       by a test.
     - this table; doc/strike_bitline_low.md; tests/test_generated.py.

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - Half-selected bitlines fall to 0 V in reads too, and stay low until
       precharge returns after SADONE.
     - serious
     - Closed with H1: the held columns stay precharged in reads and writes.
     - ``access_strike`` groups ``read_held`` and ``write_held`` (the ``.ci/run`` of 9314c41).
   * - Q2
     - Holding all 15 half-selected columns precharged would cost about
       1.0 pJ more a write at tt and break the 1.5 pJ row.
     - serious
     - The divided wordline holds three columns, not fifteen. With the
       replica fired in reads only and one column predecode shared by
       colmux and prech_wd, the energy row holds; the design's aim of 1.35 pJ
       is missed (signoff/pending, ``energy_aim``).
     - ``energy`` row at tt (the ``.ci/run`` of 9314c41).
   * - Q3
     - A held half-selected bitline would be budgeted at the wrong corner:
       the cell current is largest at fs and at ff, 1.0 V, 125 C.
     - serious
     - The held precharge is sized at fs and at ff, 1.0 V, 125 C: 0.6 um
       devices on each bitline and a 0.3 um equalizer beside the pulse's
       precharge, 86.8% of vdd at fs.
     - ``held_bitline_read``, ``held_bitline_write`` and
       ``held_bitline_write_fs`` (the ``.ci/run`` of 9314c41); ``make strike-access-crossing``.
   * - Q4
     - Power-up can leave a read pulse that never ends.
     - serious
     - As H2.
     - ``powerup_read_start`` at ss and ff in CI, and tt, sf and fs by ``make powerup-corners``.
   * - Q5
     - The CPU budget was below what KLU alone gives.
     - serious
     - The whole run, new benches included, within two thirds of the CPU
       before. Not met: KLU gave 1.32 times on the whole macro run at tt,
       not 2.3, and the ``.ci/run`` of e3f8378 took 267 ngspice
       CPU-minutes against about 290 before, 34 of them in the new benches
       (signoff/pending, ``ci_cpu_budget``).
     - README, simulation cost.

Found in the access-phase runs
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1
     - In a read, WLEN closes the column mux about 0.25 ns before the
       wordline closes, so the read cell drains the read column's bitline
       alone, to 40 to 175 mV, and the other 15 cells of the read column are
       exposed as the written column's are in writes. Every case held, the
       worst with a storage-node excursion of 666 mV at ff.
     - minor
     - Closed: the mux is held open by a latch from WLEN's rise until the
       access pulse ends, after every local wordline is off, and a clamp on
       each bitline stops the read column near vdd - Vtn
       (doc/notes/prech_wd-read-column-clamp.md). A copy of the wordline's
       fall was not used (W4).
     - gating rows ``access_strike_read_column`` and ``read_column_margin``
       (the ``.ci/run`` of 9314c41).

Review of the measured access windows and the divided-wordline plan
-------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - The access-phase bench started each strike where the bitline fell
       through vdd/2, at the start of the exposure. Started 0.5 ns later, a
       half-selected case is lost at ss and sf too.
     - serious
     - A strike on a cell in another row starts where the low bitline of the
       no-strike run falls through the flip level, or is centred on its lowest
       point where it never does. Rerun on the first-cut design: 2 of 4
       half-selected read cases at every corner (commit 29df412).
     - ``access_strike`` at every corner; doc/strike_bitline_low.md.
   * - W2
     - No cell that the open wordline holds in the read condition was
       struck.
     - serious
     - The read cell and the accessed cell of a held column, in reads and
       writes, are struck from the wordline's rise on the access device
       beside the 0 and both pull-ups of the 0 side, both states. Every case
       held on both designs.
     - gating rows ``access_strike_read_cell``,
       ``access_strike_read_held_cell`` and ``access_strike_write_held_cell``
       (the ``.ci/run`` of 9314c41).
   * - W3
     - The local gates' idle leakage would not be counted by the standby
       bench, and complements made in the strips would take the array past
       1 uA.
     - serious
     - GWLB comes from rowdec and GSB from colmux; nothing in the strips is
       tied to VDD but the well; the pull-downs are 0.15 um. The standby bench
       feeds every GWL, GWLB and GSB port from a source of its own and counts
       its current: 0.916 uA at ff, the local gates' part 7.6 nA.
     - ``standby`` in signoff/array16.toml and signoff/sram256.toml.
   * - W4
     - A mux closed on a copy of one wordline's fall would race the other 63.
     - serious
     - The mux closes only when the access pulse ends.
     - ``read_column_margin`` (the ``.ci/run`` of 9314c41).
   * - W5
     - The planned cases would triple the access-phase bench's cost.
     - serious
     - One start time a case, one case in a closed group, one on a local
       gate: 41 runs a corner. The bench took 89.3 ngspice CPU-minutes over the
       five corners in the ``.ci/run`` of 9314c41, about 45 at the speed of the
       machine of the earlier runs, against the 30-minute target
       (signoff/pending, ``access_strike_cpu``).
     - README, simulation cost.
   * - W6
     - One local strip a group would push the array past its area budget.
     - minor
     - Two strips of 4.56 um, each serving two groups mirrored about its
       centre: 137.5 x 30.5 um, 4,196 um² against 4,300.
     - ``array16.area_um2`` in signoff/array16.toml.
   * - W7
     - A local pull-up sourced from the group select could open another row
       of the open group while the written column is at 0 V.
     - serious
     - The pull-up takes its source from GWL and its gate from GSB.
     - gating row ``access_strike_local_gate`` (the ``.ci/run`` of 9314c41).

Found in the integrator's figures and the wire estimate
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The setup bench reported its sources' shift, 50 ps more than the skew
       at the pins, so setup and hold were 50 ps late.
     - serious
     - The input's ramp is centred on the reported time, and each result is
       rerun and read at the pins.
     - gating row ``input_timing_at_pins`` at every corner.
   * - E1
     - With 0.2 fF/um on every net between blocks, a read cost 1.628 pJ
       at tt, over the locked 1.5.
     - serious
     - A half-size replica closed by SAE, a longer write timer, latches at
       half width.
     - locked row ``energy`` at tt.
   * - E2
     - A faster wordline close cut the sf write pulse to 1.10 times the
       shortest; benches without the top's wire showed 1.56.
     - serious
     - Benches carry the top's wire and write with its waves; a longer write
       timer keeps the pulse.
     - ``write_pulse_delivered``.
   * - E3
     - Energy was judged at an 80 ps step; at 20 ps a read cost 1.5006 pJ,
       over the locked 1.5.
     - serious
     - 20 ps step at tt; faster wordline close, write timer 8 um long.
     - locked row ``energy`` at tt.
