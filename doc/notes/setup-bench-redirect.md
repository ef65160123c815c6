# Setup bench: a comparison read as a redirection

The first run of benches/setup.sp at tt printed no figure and about 80 errors of the form `RHS "(latched eq 1" invalid`. Each step of the bisection judged the captured level with `let took = (latched > $&vh) eq $level`.

## Cause

Inside a .control section ngspice takes `>` as output redirection, so the rest of the line went to a file and the expression lost its right-hand side. Every step of both searches then failed, and signoff voided the run.

## Fix

The comparisons are written with the word operators `gt` and `ne`. The bench then gave setup -0.09 ns and hold 0.14 ns at tt (schematic control, `signoff sim signoff/sram256.toml setup --corner tt`), the same figures as in the `.ci/run` of 17b08bb.
