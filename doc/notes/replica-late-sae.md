# Replica: SAE fired late behind the transmission gate

## Failure

The first replica held a column-sized transmission gate (0.8 um NMOS and PMOS) between the replica bitline (RBL) and the replica data line (RDL), and the detector watched RDL. With four cells pulling on it, RBL fell in about 150 ps at tt, while RDL, which holds most of the capacitance (about 50 fF against about 13 fF on RBL), lagged behind the gate's resistance. SAE came about 0.4 ns after the wordline, with 330 mV between DL and DLB of a real column at tt (1.2 V) instead of the intended Vdd/(2k) = 150 mV.

## Cause

Four cells through one column's gate don't make a column four times as fast. The replica's bitline and data line follow a real pair at k times the speed only if the capacitances are the same and the gate's resistance is divided by k.

## Fix

- The replica's gate is k = 4 times as wide (3.2 um NMOS and PMOS). Its extra junctions on the data-line side replace three of the 15 lumped unselected gates, so RDL keeps a real data line's capacitance. On the bitline side they add about 3 fF, which makes SAE slightly late.
- The detector watches RBL, which leads RDL, and its first inverter is skewed (0.2 um NMOS, 1.0 um PMOS) to switch early.

## What remains

The DL split at SAE is still about 1.5 to 2 times Vdd/(2k). At 1.0 V and -40 C both devices of the first inverter sit near threshold around mid-rail, so it switches slowly, and the real data line keeps falling (about 1 mV/ps at tt) through the detector's delay. The split stays nearly constant over the corners, which is what the replica is for, and it is far above the sense amplifier's 4-sigma offset, so the extra time (about 0.15 ns at tt) is accepted for now. Both figures below come from the schematic, in a scratch testbench that drives the replica and one real column of 16 bitcells from the same WLEN.

| corner | WL to SAE | DL split at SAE |
|---|---|---|
| tt, 1.2 V, 27 C | 0.33 ns | 272 mV |
| ss, 1.0 V, -40 C | 0.76 ns | 233 mV |
| ff, 1.32 V, 125 C | 0.24 ns | 283 mV |
| sf, 1.0 V, -40 C | 0.57 ns | 220 mV |
| fs, 1.0 V, 125 C | 0.51 ns | 236 mV |
