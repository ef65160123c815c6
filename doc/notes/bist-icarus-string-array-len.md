# Bench: length of a string array's element in Icarus

## Failure

The testbench's March SS reference, built from the element strings ("r0r0w0r0w1" and so on), held 4,608 operations for March C- instead of 2,560 and stopped on its own count check.

## Cause

Icarus 13 returned 6 from `.len()` on every element of the six-element unpacked string array, whatever the string. Indexing characters of the same element works.

## Fix

Each element string is copied into a plain string variable before its length is taken. The reference's count check (2,560 or 5,632 operations) stays in, so a wrong length stops the run.
