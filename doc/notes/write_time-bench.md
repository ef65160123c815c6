# Write-time bench: slow search and a start glitch read as the pulse

## Failure

- The first version solved an operating point before every step of the pulse search. Each one took about a minute of gmin stepping for the two columns with their control, so one corner would have taken about 14 minutes.
- Started from initial conditions instead, the bench printed a negative delivered pulse at tt. The wordline's first falling crossing was a glitch of the decoder at 3 ps, while its nodes settled from 0 V, not the end of the write.

## Fix

- Every step runs from the start state (uic): the cells, the sense amplifier's latch and the access-pulse flop are set by .ic, and the clock edge and the source pulse come at 4 ns, after the column has settled. A corner now takes 4 to 5 minutes.
- Every wordline crossing is measured from 3 ns on, after the start glitch.
- The search keeps its state in variables, since vectors made in one run are not seen after the next.
