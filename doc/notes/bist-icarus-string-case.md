# Bench: fault kinds compared as strings in Icarus

## Failure

The first fault-free run of the bench printed `VVP ERROR: %cmp/u operand width mismatch` at every access of the macro model, ended with pass = 0 at done, and vvp still exited with status 0.

## Cause

The model chose its planted fault with `case` statements on a string variable (the `+fault` plusarg). Icarus 13 compiles them, but vvp can't evaluate them, so no branch of the fault logic behaved as written. Only the printed errors showed it.

## Fix

The model decodes the fault name once at the start into an enum and stops with a fatal error on a name it doesn't know. Every later `case` is on the enum. benches/bist.py treats `VVP ERROR` or `FATAL` in a run's output as a crash, whatever the exit status, and tests/test_bist_bench.py holds it to that.
