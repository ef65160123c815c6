# Control: operating point lost at ss

## Failure

The control testbench (ctrl, rowdec and replica on stand-in loads) failed at ss (1.0 V, -40 C) before the transient started: "Transient op failed, timestep too small", with trouble at the clock node. The same deck ran at tt. With one real column added, the ss run did start but took 26 minutes of CPU against 6.5 minutes at tt.

## Cause

The 11 kit flops each hold two latches, and the operating point has no unique answer for them. At cold, gmin and source stepping did not find one.

## Fix

The testbench sets every flop's master and slave nodes by .ic (net4, net6, net5, net2 of sg13g2_dfrbpq_1), loaded with the first inputs and with the access pulse idle. The stand-in run at ss then takes 5.5 minutes. Any deck that holds ctrl needs the same initial conditions.

## What remains

The deck with one real column of the current bitcell (0.2 um access devices) and the real sense amplifier still fails its operating point at ss, with the flops set by .ic or by .nodeset alike. The cause is not isolated yet. The same deck with the earlier bitcell ran at ss without the flop conditions.
