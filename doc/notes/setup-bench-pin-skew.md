# Setup bench: a shift 50 ps off the pins

## Failure

The datasheet gave the latched inputs' setup as -0.08 to -0.11 ns and their hold as 0.13 to 0.21 ns over the five corners (benches/setup.sp). Both figures were 50 ps late at every corner, so an integrator could change an input up to 50 ps later than the latch allows and have it taken with its new value.

## Cause

The bench reports the shift of its sources. The clock's source ramped from 4.0 to 4.1 ns (50% at 4.05 ns) and the input's from 3.95 - tshift to 4.05 - tshift (50% at 4.0 - tshift), so the reported shift was 50 ps more than the skew between the two pins. The 1 kOhm source impedance into a few fF adds only about 1 ps. Nothing compared the reported skew with the skew at the pins.

## Fix

- The deck reruns each of its four searches (setup and hold, input rising and falling) at its result and writes the waves, and benches/setup_measure.py reads the skew between the 50% crossings of CLK and RA0 at the pins. The row input_timing_at_pins holds every result to that skew within the search's 4 ps step.
- On the deck as it was, the row failed with 51.1 ps at tt (`signoff sim signoff/sram256.toml setup --corner tt`, schematic control).
- The input's ramp now runs from 4.0 - tshift to 4.1 - tshift, centred on the clock's 50% point less the reported shift. The same command at each corner then gave a difference of 0.8 to 1.3 ps, setup -0.043, -0.055, -0.035, -0.047 and -0.063 ns and hold 0.094, 0.164, 0.078, 0.164 and 0.125 ns (tt, ss, ff, sf, fs).
