# Macro bench: idle bitlines measured inside the write

## Failure

At fs (1.0 V, 125 C) the first full signoff run printed idle_bl_min_pct = -3.1 for the write of row 10, column 5, in which the clock is held high for 40 ns.

## Cause

The bench took the idle window from half a period after the clock edge. At fs the write wordline is open until 4.9 ns after the edge, and during that time the 15 half-selected cells of the row discharge their bitlines to 0 V. Precharge restored every bitline by 10 ns after the edge and held it at vdd until the clock fell, so the macro was right and the window was wrong.

## Fix

The window now starts one period after the edge, since an access may take its whole period, and ends when the clock falls 30 ns later. A test with a bitline still low inside the period guards the window.
