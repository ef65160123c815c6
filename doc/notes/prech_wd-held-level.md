# Column precharge: held bitline below 85% of vdd at fs

## Failure

The first held precharge, 0.5 um on each bitline and a 0.25 um held equalizer, let the accessed cell of a held column pull its bitline to 84.4% of vdd at fs (1.0 V, 125 C), below the 85% budgeted for a held column (scratch testbench built from the access-phase strike bench, extracted cells, schematic periphery).

## Cause

At fs the cell's read current is near its largest while the slow PMOS is at its weakest, and the held devices work with only 15% of vdd across them.

## Fix

The held devices are 0.6 um and the held equalizer 0.3 um, which keeps the lowest held bitline at 87.1% of vdd at fs, 90.2% at ff, 1.0 V, 125 C and 88.3 to 93.2% at the other corners (commit c6b2dcc, same testbench). The equalizer lets the far bitline's held device share the current of the pulled one.
