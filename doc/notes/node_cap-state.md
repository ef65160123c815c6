# Node capacitance bench: cell in the wrong state at ff

## Failure

The first run of the node capacitance bench on the extracted cell gave C_Q/C_X near 0.85 at ff (1.32 V, 125 C) and 3.7 to 6 at the other corners. C_X read 4.8 to 5.9 fF, four times its value elsewhere.

## Cause

The stored value was set with .ic, which an AC analysis ignores. The operating point was solved with no hint, and at ff the cell settled with q at 0 V in both states of the loop, so the "off stack's middle node" being probed was the on stack's, tied to a storage node through an on device. At the other corners the solver happened to reach the intended state. Raising the measurement frequency from 1 MHz to 1 GHz did not change the figure, which ruled out subthreshold leakage.

## Fix

The state is a .nodeset, the operating point's starting guess, and the cell now settles in the intended state at every corner (checked by printing q and qb in a copy of the deck at ff). The measurement stays at 1 GHz, the rate of a strike's edges, where the off devices' conductance can't join a middle node to its storage node at any corner.
