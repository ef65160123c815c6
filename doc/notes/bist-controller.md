# March C- controller

rtl/march_bist.sv runs March C- over all 256 addresses of the macro, one operation a clock cycle, since every rising edge of the macro's clock starts an access. The elements are ⇑(w0), ⇑(r0,w1), ⇑(r1,w0), ⇓(r0,w1), ⇓(r1,w0) and ⇑(r0), 2,560 operations in all. The address counts 16·RA + CA.

## Ports

| port | direction | function |
|---|---|---|
| clk | in | the macro's clock |
| rst_n | in | active low, asserted asynchronously, released synchronously to clk |
| start | in | a rising edge of start, taken while no run is in progress, begins a run |
| done | out | rises at the edge that judges the last read, holds until the next start |
| pass | out | set by start, cleared by any read that differs from its expected value |
| ra[3:0], ca[3:0], we, din | out | the macro's RA, CA, WE and DIN |
| dout | in | the macro's DOUT |

## Timing

The sequencer runs on the rising edge. The macro's inputs come from registers on the falling edge, so they change half a period away from the edge at which the macro closes its input latches.

| edge | controller | macro |
|---|---|---|
| rising edge k - 1 | steps to the operation | |
| falling edge | ra, ca, we and din change | |
| rising edge k | | takes the operation; a read's DOUT settles within 8 ns |
| rising edge k + 1 | compares dout, clears pass on a mismatch | |

The first operation reaches the macro at the edge after the one that takes start, and done rises 2,560 edges later. Between runs the controller reads address 0. Reset clears every register, so done, pass and all the macro's inputs are 0 from reset on.

## Bench

tb/march_bist_tb.sv runs the controller against tb/sram256_behav.sv, a model of the macro whose DOUT is unknown from 1 ns after a read's edge until the 8 ns access limit, and otherwise holds. The testbench holds every run to these checks:

- The operations of the run are exactly March C-, in order, with their addresses and data, one a cycle, with no write outside the run.
- pass falls at the edge that judges the first read whose DOUT differs from March C-'s expected value, and not before.
- done rises at the edge after the last operation, and done and pass hold for 16 cycles.
- A new start clears done and sets pass.

benches/bist.py runs the fault-free case, every planted fault and the reset test, each in its own vvp run with a limit of 3,000 cycles. The victim is address 90 (row 5, column 10). A coupling or decoder fault's other cell is address 89 (below) or 106 (above), each planted once.

| fault | planted as |
|---|---|
| stuck-at 0 and 1 | sa0, sa1 |
| transition up and down | tf_up, tf_down |
| inversion coupling, aggressor up or down | cfin_up, cfin_down |
| idempotent coupling, aggressor up or down, victim to 0 or 1 | cfid_up_0 to cfid_down_1 |
| state coupling, aggressor in 0 or 1, victim held at 0 or 1 | cfst_0_0 to cfst_1_1 |
| address that reaches no cell | af_no_cell |
| two addresses on one cell | af_shared |
| one address reaching two cells | af_two_cells |
| low-supply fault map, whole and cell by cell | failmap, failmap_ADDRESS_KIND |

Each fault run must end with pass = 0. One that ends with pass = 1 is a miss, is printed by name and counts as a failure.

## Results

From `signoff sim signoff/sram256.toml bist --corner tt --samples 0 --out build/sim_bist` (Icarus against the behavioural model): failures = 0, addresses = 256, unknown_outputs = 0. The fault map used is the three-cell stand-in in tests/cases/failmap_low_supply.txt.

tests/faults/bist_element_data_copied.patch gives element ⇑(r1,w0) the data of the element before it. The bench then reports 17,061 failures, with the fault-free run among them.
