# Planted model fault: a slip that the 8 ns row can't see

The planted circuit fault has to move a figure of the model and be caught by a binding row of a short bench. The first aim was the model's read access held to the specification's 8 ns at every corner (row model_read_access).

## What was run

Two slips in cells/replica.spice were patched into scratch copies of the tree and run with `MODEL_PARTS=access signoff sim signoff/sram256.toml model --corner ss`, where the model gives 3.47 ns fault-free:

| slip | model read access at ss |
|---|---|
| detector PMOS (XMI1P) at 0.1 um, not 1.0 um | 4.40 ns |
| replica wordline's last PMOS (XMD3P) at 0.16 um, not 1.6 um | 5.45 ns |

A wordline-driver slip in rowdec moves the split, not the access time, because the replica times SAE on its own wordline (doc/notes/model-access.md).

## Cause

The macro meets 8 ns with more than twice its access time to spare at ss, so no single plausible slip on the read path pushes the model past it. Only a gross error, such as a picofarad in place of a femtofarad on the address-path copy, would, and that stops the model's decks from timing an edge at all, so the fault would be caught by a void run rather than by a moved figure.

## Fix

A second binding row, model_read_access_budget, holds the model to the design's read access target of 4 ns at ss (1.0 ns to the wordline, 2.0 to SAE, 1.0 to DOUT). The planted fault is the dropped digit on XMD3P (tests/faults/replica_wordline_narrow.patch), which moves the model to 5.45 ns at ss and is caught in the `.ci/run` of 17b08bb. The 8 ns row stays in place at every corner.
