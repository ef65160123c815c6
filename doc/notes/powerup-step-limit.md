# Power-up benches: step limit

## Failure

The macro deck's 1 ns step limit was tried on the three power-up decks. At ss every start stopped on "timestep too small" in the clock buffer of ctrl (x1.xctrl.clkb and x1.xctrl.xckb.net1), the ramp at 163 ns and the forced starts at 9.3 and 9.9 ns, while ff ran (`signoff sim signoff/sram256.toml powerup_ramp powerup_read_start powerup_write_start --corner ss,ff`, commit b2cd375, extracted array, schematic periphery).

## Cause

Not isolated. With the clock held low the circuit is quiet for long stretches, the step grows to the limit, and the next edge in ctrl at -40 C and 1.0 V needs a cut of the step that the kit's MOS model does not converge through. The same decks ran at every corner with the print step of 0.1 ns as the limit.

## Fix

The power-up decks keep the 0.1 ns limit. The macro deck, which ran at ss and sf with the 1 ns limit, went back to 0.1 ns as well, because the limit gained nothing there (doc/notes/simulation-cost-klu.md).
