# Model: upset against injected charge

The upset part of the model (model/upset.py) gives the level that a storage node keeps after a device strike, and the charge that flips the cell. Both come from the extracted cell at the corner being judged, in two short runs of the model bench's own (about 3 s a corner).

## Charge sharing

A strike that turns on the storage-side device of an off stack joins the storage node to the stack's middle node, so the node keeps V_Q = C_Q·Vdd/(C_Q + C_X) ("Novel SEU hardened PD SOI SRAM cell", section 3). C_Q and C_X are measured by the method of the node_cap bench: its deck is read as a template and run again inside the model bench, so no result is shared. For each stack the side with the lesser ratio is kept.

## Critical charge

We take the charge that flips the cell as

Q_crit = C_Q·ΔV + I_R·T_F

- C_Q is the struck node's capacitance in its stored state.
- ΔV is the swing to the trip point V_M of the inverter that the struck node drives: Vdd - V_M for a stored 1, V_M for a stored 0.
- I_R is the restoring current of the on stack with the struck node held at V_M and the other node still at its rail.
- T_F is the time that the other node takes to cross the trip point of the inverter it drives, after the struck node is stepped to the opposite rail and held there.

The strike pulse (2 ps wide) is far shorter than T_F (38 to 770 ps), so the injected charge is treated as deposited at once. The first term is the charge that brings the node to the trip point, and the second is what the restoring stack supplies while the feedback completes the flip. The least of q and qb in both states is kept. V_M comes from a DC sweep with one node held, I_R from an operating point with both nodes held, and T_F from a 1 ns transient (model/decks/upset_restore.sp).

## Results

Model figures are from `MODEL_PARTS=failure,upset signoff sim signoff/sram256.toml model --corner C --samples 0 --out build/sim_model_C` (the upset part alone gave the same figures). The qcrit bench figures are from `signoff sim signoff/sram256.toml qcrit --corner tt,ss,ff,sf,fs --samples 0 --out build/sim_qcrit`. Both simulate the extracted cell, and both ran on 2026-12-23.

| corner | C_Q, C_X NMOS (fF) | C_Q, C_X PMOS (fF) | V_Q after strike (% of vdd) | V_M (mV) | Q_crit model (fC) | Q_crit qcrit bench (fC) | gap |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V | 4.85, 1.30 | 4.16, 0.76 | 78.8 | 514 | 6.48 | 7.31 | -11% |
| ss, 1.0 V | 4.81, 1.28 | 4.09, 0.77 | 78.9 | 492 | 5.33 | 5.65 | -6% |
| ff, 1.32 V | 4.90, 1.30 | 4.15, 0.75 | 79.0 | 467 | 6.73 | 8.40 | -20% |
| sf, 1.0 V | 4.83, 1.30 | 4.17, 0.74 | 78.8 | 511 | 5.43 | 5.83 | -7% |
| fs, 1.0 V | 4.85, 1.31 | 4.00, 0.78 | 78.8 | 381 | 5.10 | 6.10 | -16% |

The C_Q and C_X of the model agree with the node_cap bench's figures in the README to within 1%, as they should, since the method is the same.

At ss the cases compare as follows (q stored 1 pulled down, and so on).

| case | I_R (uA) | T_F (ps) | model (fC) | qcrit bench (fC) |
|---|---|---|---|---|
| q stored 1 | 4.5 | 731 | 5.76 | 5.65 |
| qb stored 1 | 4.5 | 731 | 5.40 | 5.65 |
| q stored 0 | 41.4 | 80 | 5.33 | 6.36 |
| qb stored 0 | 41.4 | 80 | 5.68 | 6.36 |

## The gap

The model is low at every corner, by 6% at ss and up to 20% at ff. It picks a stored 0 as the weaker polarity, where the bench finds a stored 1. The cases that pull a stored 1 down agree to within 5% at ss, and the cases that lift a stored 0 are 11 to 16% low.

The likely cause is the restoring current of the NMOS stack. Once a stored 0 has taken the critical charge it sits near Q/C_Q = 1.5 V, above vdd, and the on NMOS stack restores it with close to its saturation current, well above the current at the trip point that the model uses. The same overshoot forward-biases the PMOS drain junctions at the node, which pass part of the charge to VDD. Neither effect is in the equation. The gap is reported as it stands, and no term is fitted to close it.
