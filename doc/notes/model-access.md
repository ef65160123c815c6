# Read access model

The model adds three terms, each taken from a short block simulation at the corner being judged:

    t_access = t_clk→WL + t_WL→SAE + t_SAE→DOUT

Three decks in model/decks run through signoff's header and netlist, so every block on the read path is today's schematic (and the bitcell its extracted layout).

| deck | holds | gives |
|---|---|---|
| access_column | 16 extracted cells on one bitline pair, prech_wd, colmux, sense_amp, the data-line wire of the macro top, and a replica | C of bitline and data line, the read current of both stored values, C_RBL, the detector's trip point |
| access_path | ctrl, replica, rowdec, prech_wd, colmux and sense_amp as in the macro, with 16 extracted cells on the selected wordline | t_clk→WL, t_WL→SAE, the wordline's edge and open time, the SAE edge, the replica bitline's fall to the trip point |
| access_sense | two sense amplifiers, one for each read, with 20 fF on DOUT | t_SAE→DOUT for a read of 0 and of 1 |

- Every input of the path deck comes through 1 kOhm, and the clock has a 100 ps edge. Times run from the clock pin's 50% to the wordline's 50% and from there to SAE's 50%, as the macro bench times a read.
- The data line in the sense deck holds the column's capacitance less the amplifier's own input, which the sense deck measures before its transient. The selected side is discharged by the column's read current from the wordline's rise until it closes, so the split at SAE is ΔV = I_cell·t_WL→SAE/C.
- SAE rises with the edge that the replica gave it in the path deck. DOUT starts opposite to the read, and the slower of the two reads is the model's figure.
- The data-line wire is read from the macro top, since that capacitor belongs to no listed block.
- The replica check is t_WL→SAE = C_RBL·V_trip/(k·I_cell) with k = 4. V_trip is vdd less the DC trip point of the detector's first inverter, found by a sweep of the replica bitline with its cells off.

## Attempt 1

All five corners were run with `MODEL_PARTS=access signoff sim signoff/sram256.toml model --corner C --samples 0 --out build/sim_access_C` on commit b72ffec. The macro figures are those of the CI run of commit 8725168 (extracted array, schematic periphery). The macro's terms come from the same run's waveforms, taken at the slowest read with the crossing functions of benches/macro_measure.py.

| corner | model t_access (ns) | macro t_access (ns) | error |
|---|---|---|---|
| tt | 1.646 | 1.66 | -0.8% |
| ss | 3.466 | 3.63 | -4.5% |
| ff | 1.208 | 1.22 | -1.0% |
| sf | 2.645 | 2.76 | -4.2% |
| fs | 2.474 | 2.55 | -3.0% |

| corner | t_clk→WL model / macro (ns) | t_WL→SAE model / macro (ns) | t_SAE→DOUT model / macro (ns) | split model / macro (mV) |
|---|---|---|---|---|
| tt | 0.966 / 1.009 | 0.395 / 0.375 | 0.284 / 0.280 | 324 / 221 |
| ss | 1.987 / 2.114 | 0.888 / 0.881 | 0.590 / 0.633 | 276 / 166 |
| ff | 0.706 / 0.734 | 0.284 / 0.268 | 0.218 / 0.219 | 283 / 235 |
| sf | 1.515 / 1.616 | 0.661 / 0.637 | 0.468 / 0.507 | 242 / 154 |
| fs | 1.447 / 1.520 | 0.602 / 0.595 | 0.426 / 0.438 | 265 / 192 |

Every corner is within 10%. Each corner's run took 40 s of one core at tt, ff, sf and fs and 77 s at ss, with the kit's model loads.

The replica check below sets the equation's t_WL→SAE against the simulated one and against the replica bitline's simulated fall from the replica wordline's 50% to the trip point.

| corner | I_cell (uA) | C_BL (fF) | C_DL (fF) | C_RBL (fF) | V_trip (mV) | equation (ns) | over t_WL→SAE | over the fall to the trip point |
|---|---|---|---|---|---|---|---|---|
| tt | 55.6 | 13.1 | 54.0 | 71.2 | 546 | 0.175 | 0.44 | 0.78 |
| ss | 21.3 | 13.3 | 54.6 | 71.7 | 473 | 0.398 | 0.45 | 0.82 |
| ff | 76.5 | 12.9 | 66.9 | 71.0 | 570 | 0.132 | 0.47 | 0.79 |
| sf | 24.9 | 13.2 | 54.2 | 71.4 | 433 | 0.311 | 0.47 | 0.80 |
| fs | 33.1 | 13.2 | 61.1 | 72.0 | 478 | 0.260 | 0.43 | 0.79 |

## The model reads short at the slow corners

Most of the shortfall is in t_clk→WL, and most of that is the macro bench's time step. The macro deck runs `.tran 0.1n` with `reltol=1e-3`, while the model's decks take a 10 ps step at the configuration's `reltol=1e-4`. We ran the path deck with the macro's two settings and nothing else changed (scratch runs, schematic periphery, extracted cell):

| corner | t_clk→WL, model settings (ns) | t_clk→WL, macro settings (ns) | macro bench (ns) |
|---|---|---|---|
| tt | 0.966 | 0.986 | 1.009 |
| ss | 1.987 | 2.103 | 2.114 |
| sf | 1.515 | 1.605 | 1.616 |

Either setting alone moves ss by less than 1% (2.003 ns with the 0.1 ns step, 1.986 ns with `reltol=1e-3`), and the two together by 6%. The coarse step also slows the SAE edge at ss from 70 ps to 150 ps (10 to 90%), and the sense deck with a 150 ps SAE edge gives t_SAE→DOUT = 0.618 ns against 0.590 ns. The macro bench therefore reads about 0.15 ns long at ss, and the model is held at its own settings because they resolve the edges. The macro deck is not changed here.

The wordline load is not the cause. The extracted array carries 35.8 to 37.5 fF of wire on a wordline, against 34.6 fF in 16 extracted cells.

## The split is not the equation's

The lumped split ΔV = I_cell·t_WL→SAE/C is 1.3 to 1.7 times the macro's. The cell current is taken with the wordline fully open, while the access device only turns on near the wordline's 50% point at 1.0 V and -40 C. The bitline also leads the data line through the mux. A scratch transient of the column deck with a real wordline edge at ss gave 327 mV on the bitline and 199 mV on the data line at SAE, against 276 mV from the equation.

This hardly moves the access time. At ss the sense deck gives 0.589 ns with a 273 mV split, 0.595 ns with 199 mV and 0.599 ns with 166 mV, because the StrongARM latch's delay depends little on a split this large.

## The replica check

The equation gives 0.43 to 0.47 of the replica's simulated t_WL→SAE at every corner. The discharge itself follows the equation more closely. The path deck times the replica bitline from the replica wordline's 50% to the detector's DC trip point, and the equation gives 0.78 to 0.82 of that time (t_rbl_trip_ns and t_rbl_trip_eq_ratio). The rest of the gap is the detector. The replica bitline must fall well past the DC trip point before the skewed first inverter switches, and the two inverters after it add their own delay. The note on the replica's late SAE (What remains) describes the same slow switching at 1.0 V and -40 C, where both devices of the first inverter sit near threshold.

## Faults in the read path

Two slips were tried on a scratch copy of the tt netlist, with the cells themselves unchanged (model, tt):

| slip | t_clk→WL (ns) | t_WL→SAE (ns) | t_access (ns) |
|---|---|---|---|
| none | 0.966 | 0.395 | 1.646 |
| detector's first NMOS at 0.6 um instead of 0.2 um (replica) | 0.966 | 0.411 | 1.662 |
| wordline driver's PMOS at 0.8 um instead of 1.6 um (rowdec) | 1.037 | 0.325 | 1.647 |

A slower wordline does not delay SAE, which the replica times on its own wordline, so it costs split rather than access time. The macro is built the same way, so a planted fault in the wordline driver is expected to show in the split and hardly in t_access_ns. This was not run on the macro.
