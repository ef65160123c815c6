# Self-test pass flag read before the run was judged

## Failure

The first controller set pass at start and only cleared it on a read that differed. Three cycles into a run done was 0 and pass was 1, and with a stuck-at-0 cell at address 90 pass stayed 1 for about 700 cycles. A safety controller that samples pass alone was told that the memory passed before a single read had been judged.

## Cause

pass doubled as the running record of mismatches, so its value during a run meant "no mismatch yet", not "the test passed".

## Fix

A separate failed flag records mismatches, and pass is cleared by start and set only at the edge that raises done, from the failed flag and the comparison of the last read, which falls on that same edge. pass is therefore 0 in reset, between reset and start, and through the whole run.

The testbench checks pass = 0 on every cycle of a run before done, and at done pass = 1 exactly when every read was right. The planted fault cfid_down_1_last is seen only by the last read of either test. With the last comparison left out of pass, the bench reports it as missed in both modes (tests/cases/bist_miss.log).
