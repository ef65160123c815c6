# Self-test controller

rtl/march_bist.sv runs a March test over all 256 addresses of the macro, one operation a clock cycle, since every rising edge of the macro's clock starts an access. The address counts 16·RA + CA. Two tests are built in, chosen by mode:

| mode | test | elements | operations |
|---|---|---|---|
| 0 | March C- | ⇑(w0); ⇑(r0,w1); ⇑(r1,w0); ⇓(r0,w1); ⇓(r1,w0); ⇑(r0) | 2,560 (10N) |
| 1 | March SS | ⇑(w0); ⇑(r0,r0,w0,r0,w1); ⇑(r1,r1,w1,r1,w0); ⇓(r0,r0,w0,r0,w1); ⇓(r1,r1,w1,r1,w0); ⇑(r0) | 5,632 (22N) |

March SS is taken from "March SS: A Test for All Static Simple RAM Faults" (Hamdioui, van de Goor and Rodgers, IEEE International Workshop on Memory Technology, Design and Testing, 2002), with its two ⇕ elements run upwards. It reads each cell twice before writing it, so it catches a deceptive read-disturb, a read that returns the stored value and flips the cell afterwards. March C- never reads a cell twice before a write, so it misses that fault by construction.

Both tests share the order and direction of their six elements, so the sequencer keeps one element counter and one address counter and steps an operation counter through 2 or 5 operations of each middle element. The read data of a middle element is its background (0 for elements 1 and 3, 1 for 2 and 4), and only its last write stores the inverse.

## Ports

| port | direction | function |
|---|---|---|
| clk | in | the macro's clock |
| rst_n | in | active low, asserted asynchronously, released synchronously to clk |
| start | in | a rising edge of start, taken while no run is in progress, begins a run |
| mode | in | test of the run (0 March C-, 1 March SS), sampled at the edge that takes start |
| done | out | rises at the edge that judges the last read, holds until the next start |
| pass | out | rises with done when every read of the run was right, low otherwise; cleared by start |
| ra[3:0], ca[3:0], we, din | out | the macro's RA, CA, WE and DIN |
| dout | in | the macro's DOUT |

## Timing

The sequencer runs on the rising edge. The macro's inputs come from registers on the falling edge, so they change half a period away from the edge at which the macro closes its input latches.

| edge | controller | macro |
|---|---|---|
| rising edge k - 1 | steps to the operation | |
| falling edge | ra, ca, we and din change | |
| rising edge k | | takes the operation; a read's DOUT settles within 8 ns |
| rising edge k + 1 | compares dout, records a mismatch | |

The first operation reaches the macro at the edge after the one that takes start, and done rises 2,560 (mode 0) or 5,632 (mode 1) edges later. mode is copied into a register at the edge that takes start and is not read again, and start is ignored while a run is in progress, so mode cannot change a running test. A mismatch sets an internal failed flag. The last operation of both tests is a read, and its comparison falls on the edge that raises done, so pass is set at that edge from the failed flag and that last comparison together. pass is therefore 0 through the whole run and only means something when done is 1. Between runs the controller reads address 0. Reset clears every register, so done, pass and all the macro's inputs are 0 from reset on.

## Bench

tb/march_bist_tb.sv runs the controller against tb/sram256_behav.sv, a model of the macro whose DOUT is unknown from 1 ns after a read's edge until the 8 ns access limit, and otherwise holds. The testbench holds every run to these checks:

- The operations of the run are exactly the test of its mode, in order, with their addresses and data, one a cycle, with no write outside the run. mode is unknown until a quarter period before the edge that takes start, and is driven to the other test from that edge on.
- Between reset release and start every output is known and 0.
- pass is 0 on every cycle of the run before done.
- done rises at the edge after the last operation, with pass = 1 exactly when every read of the run returned its expected value, and done and pass hold for 16 cycles.
- A new start clears done and pass.

benches/bist.py runs each mode against the fault-free model and every planted fault, and then the reset test, each in its own vvp run with a limit of 6,000 cycles. The victim is address 90 (row 5, column 10). A coupling or decoder fault's other cell is address 89 (below) or 106 (above), each planted once.

| fault | planted as |
|---|---|
| stuck-at 0 and 1 | sa0, sa1 |
| transition up and down | tf_up, tf_down |
| inversion coupling, aggressor up or down | cfin_up, cfin_down |
| idempotent coupling, aggressor up or down, victim to 0 or 1 | cfid_up_0 to cfid_down_1 |
| state coupling, aggressor in 0 or 1, victim held at 0 or 1 | cfst_0_0 to cfst_1_1 |
| deceptive read-disturb (returns the stored value, flips the cell after the read) | drdf |
| idempotent coupling from 254 setting 255 to 1, seen only by the last read | cfid_down_1_last |
| address that reaches no cell | af_no_cell |
| two addresses on one cell | af_shared |
| one address reaching two cells | af_two_cells |
| low-supply fault map, whole and cell by cell | failmap, failmap_ADDRESS_KIND |

Each fault run must end with pass = 0. One that ends with pass = 1 is a miss and is printed by name with its mode. Every miss counts as a failure except drdf under March C-, which is an expected miss and is given as its own figure, march_c_missed_deceptive (a stretch row, listed). March SS's miss of drdf, march_ss_missed_deceptive, is gated at 0. cfid_down_1_last holds pass to the last read's judgement, which falls on the edge that raises done. The reset test holds the 12 output bits known in reset and for 4 cycles after its release, with mode unknown, and counts any bit at 1 as a failure.

## Results

From `signoff sim signoff/sram256.toml bist --out build/sim_bist` at commit b54d866 (Icarus against the behavioural model, 16 s wall, 16 s CPU): failures = 0, addresses = 256, unknown_outputs = 0, march_c_missed_deceptive = 1, march_ss_missed_deceptive = 0. Every planted fault except drdf under March C- was caught in both modes, the fault map's cells among them. The fault map used is tests/cases/failmap_low_supply.txt, with 8 cells.

tests/faults/bist_element_data_copied.patch gives element 2 the background of element 1. Applied to a copy of the same commit, the bench reports 31,490 failures, with both fault-free runs among them.
