# Read access model

The model times a read from equations whose parameters come from decks of one block each, run at the corner being judged through signoff's header and netlist. The array's wordline and the replica both start at WLEN:

    t_clk→WL   = t_clk→WLEN + t_WLEN→GWL + t_GWL→LWL
    t_WLEN→SAE = t_WLEN→RWL + t_RBL + t_trip→SAE,   t_RBL = ∫ C_RBL dV / I_RBL(V) from the trip point to vdd
    t_WL→SAE   = t_WLEN→SAE - t_WLEN→GWL - t_GWL→LWL
    t_access   = t_clk→WL + t_WL→SAE + t_SAE→DOUT

| deck | block | load | gives |
|---|---|---|---|
| access_column | 16 extracted cells on a column with prech_wd, colmux, sense_amp and replica | | C of bitline, data line and replica bitline, both read currents, the detector's trip point |
| access_ctrl | ctrl, clock through 1 kOhm with a 100 ps edge | WLEN's charge in rowdec, colmux and replica | t_clk→WLEN, WLEN's edge, ctrl's own charge on SAE, SAE to WLEN's fall |
| access_rowdec | rowdec | the drawn row's wire (22 fF on GWL, 28 fF on GWLB) and the four local gates' charge | t_WLEN→GWL, t_WLEN→GWLB, edges, WLEN's charge |
| access_colmux | colmux | 14.4 fF of strip wire and the charge of 16 local gates on GSB0 | t_WLEN→GSB, its edge, WLEN's charge |
| access_wl_gate | row 0's four local gates and a gate of another row | four extracted cells and 9.4 fF on the open local wordline | t_GWL→LWL, the local wordline's edge, the charge on GWL, GWLB and GSB |
| access_replica | replica | SAE's charge in the sense amplifier and ctrl | I_RBL(V) swept with the wordline open, t_WLEN→RWL, t_trip→SAE under a ramp at the equation's slope, and the replica's own transistor times for the check |
| access_sense | two sense amplifiers | 20 fF on DOUT | t_SAE→DOUT of both reads, the amplifier's charge on SAE |

- Each load is the charge that the loading block's own deck draws from a stiff step, divided by vdd. These load runs come first, so no deck waits on the one after it.
- A driven input is its driver's output as a Thevenin source. The resistance R = t_10-90/(ln 9 · C_load) gives a step the driver's edge on its lumped load, and the step starts ln 2 · R · C_load ahead of the driver's 50% point. The local gate's deck places GWL, GWLB and GSB0 this way after one WLEN, since the local wordline needs both GWL and GSB.
- The replica's bitline current is swept from vdd down with its wordline open and precharge off. It includes the leakage of the 12 closed cells, which the bitline carries too. The detector's delay is timed from the trip point under a ramp at C_RBL/I_RBL(V_trip), with the cells closed.

## Why the old replica check read 0.43 to 0.47

The old check divided C_RBL·V_trip by the four cells' current at vdd and compared it with the path deck's wordline-to-SAE time. At tt (model, extracted cell, schematic periphery) the replica deck gives these parts of its simulated 0.379 ns from RWL's 50% to SAE's:

- the bitline's fall to the trip point, 0.213 ns simulated against 0.182 ns at a constant current and 0.191 ns with I_RBL(V) integrated, since the cells' current falls from 219 uA at vdd to 195 uA at the trip point (4 cells);
- the detector from the trip point to SAE, 0.161 ns, which the old check left out;
- the replica wordline, 0.317 ns from WLEN, which starts the replica and is now its own term.

## Figures

Runs of commit d51dfa3 (`MODEL_PARTS=access signoff sim signoff/sram256.toml model --corner C --out build/sim_a2_C`), model against the macro's read access of the last CI run (extracted array, schematic periphery).

| corner | model t_access (ns) | macro (ns) | error | replica ratio |
|---|---|---|---|---|
| tt | 1.651 | 1.742 | -5.2% | 0.93 |
| ss | 3.535 | 3.763 | -6.0% | 1.01 |
| ff | 1.212 | 1.272 | -4.7% | 0.92 |
| sf | 2.700 | 2.844 | -5.1% | 1.02 |
| fs | 2.492 | 2.663 | -6.4% | 0.92 |

At tt the terms are t_clk→WLEN 0.694, t_WLEN→GWL 0.251, t_GWL→LWL 0.177, t_WLEN→RWL 0.317, t_RBL 0.191, t_trip→SAE 0.161 and t_SAE→DOUT 0.289 ns, so t_clk→WL = 1.122 ns and t_WL→SAE = 0.240 ns. The access part's decks took 2.3 CPU-minutes at tt, 2.6 at ff and sf, against 1.6 at tt with the old path deck.
