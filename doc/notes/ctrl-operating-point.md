# Control: operating point lost at ss

## Failure

The control testbench (ctrl, rowdec and replica on stand-in loads) failed at ss (1.0 V, -40 C) before the transient started: "Transient op failed, timestep too small", with trouble at the clock node. The same deck ran at tt. With one real column added, the ss run did start but took 26 minutes of CPU against 6.5 minutes at tt.

## Cause

The 11 kit flops each hold two latches, and the operating point has no unique answer for them. At cold, gmin and source stepping did not find one.

## Fix

The testbench sets every flop's master and slave nodes by .ic (net4, net6, net5, net2 of sg13g2_dfrbpq_1), loaded with the first inputs and with the access pulse idle. The stand-in run at ss then takes 5.5 minutes. Any deck that holds ctrl needs the same initial conditions.

## The column deck, with today's control

The deck with one real column of the bitcell and the real sense amplifier still failed its operating point at ss, with the flops set by .ic or by .nodeset alike. We ran it again with today's control (one flop, input latches), as the delivered half of the write-time deck with `op` in place of the transient, at ss on commit 876b190 (schematic cell and periphery, scratch decks):

| initial conditions during the operating point | result |
|---|---|
| none | converges by dynamic gmin stepping in 16 s: pulse 0, precharge on, SAE and SADONE low, every cell at its metastable point (q = qb = 0.49 V) |
| the flop's three nodes (net5, net1, pulse), as every deck sets them | dynamic gmin, true gmin and source stepping all fail, and the transient operating point had not ended after 20 minutes, when it was stopped |
| the 16 cells only | all three fail, then the simulator's transient operating point ends after 59 s with row 0's cell at q = 1.0 V, the opposite of its .ic |
| cells, sense amplifier and flop, as in the write-time deck | all three fail, then "Transient op failed, timestep too small" after 980 s, with the clock node and the control's nodes at nan |

So the control's operating point has a solution at ss, and it is the idle state. What fails is the search with nodes of a latch held by .ic, even when the held values are those of the solution. The fallback transient operating point can silently drop the conditions, so a deck that needs a state must start from it (uic), as every deck of the project does. Why gmin and source stepping fail with held nodes was not isolated.

## Power-up

Power-up does not depend on it. The ramp bench starts from the operating point at 0 V supply, which is the trivial one and converged at every corner, and the forced starts skip the operating point (uic). Both are described in the note "Control: a read pulse that powers up open never ends".
