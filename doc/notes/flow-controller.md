# Self-test controller through the stock flow

benches/flow.py copies flow/ and rtl/march_bist.sv into its run folder and runs ORFS on ihp-sg13g2 through routing and finish, with NUM_CORES = 2 and OR_SEED = 42. It then opens the final database once at each corner with that corner's Liberty alone, the flow's extraction and flow/constraint.sdc, and takes the least setup and hold slack over every endpoint.

## Settings

| setting | value | reason |
|---|---|---|
| CORNERS | slow fast | the flow repairs both corners, not only the typical one |
| CTS_CLUSTER_SIZE | 8 | Liberty's fanout limit of 8 holds on clock nets |
| CTS_BUF_DISTANCE | 100 um | the tree's root needs it under that fanout limit |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | timing is repaired after the SDC is read again on the built tree |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | repair with some margin over the sign-off timing |
| MAKE_TRACKS | flow/make_tracks.tcl | pitches of 0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the cells' grid |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment of 0.3 |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| DIE_AREA, CORE_AREA | 120 x 120 um, core 80 x 80 um | room for the power ring and one TopMetal1 stripe |

The SDC sets a 10 ns clock and a derate of 0.95 early and 1.05 late on cell and net delays. dout arrives at most 8 ns after the edge (the access limit) and at least 0 ns. The macro's inputs are held to 2.5 ns of setup and 2.5 ns of hold around the rising edge, and start, mode, rst_n, done and pass keep 2 ns outside.

## Results

From `signoff sim signoff/sram256.toml flow --out build/sim_flow` on the RTL of commit 075a33f, with the mode port (routed layout, the flow's own extraction for both corners):

| figure | value |
|---|---|
| violations (routing DRC and antenna) | 0 |
| period_ns | 10 |
| derate_pct | 5 |
| setup slack, slow and fast | 0.835 ns, 1.528 ns |
| hold slack, slow and fast | 0.312 ns, 0.129 ns |

The worst setup path at both corners ends at pass, from dout through the comparison and the failed flag. The worst hold path ends at start_seen. The routed design holds 275 cells besides fill (224 after synthesis, 34 of them registers), and the whole bench took 2 minutes 22 seconds of wall time and 2.9 minutes of CPU on 2 cores (`/usr/bin/time`).

Before the second mode the controller held 192 cells besides fill, with setup slack of 1.026 ns (slow) and 1.598 ns (fast) and hold slack of 0.329 ns and 0.137 ns. The routed netlist of that version was also run once through the testbench in Icarus in place of the RTL, with the kit's cell models in zero delay and their `ifnone` timing paths dropped from a copy. That run has not been repeated for the two-mode controller. Four clock-tree load cells (clkload0 to clkload3) had no parasitics then, because their outputs drive nothing.
