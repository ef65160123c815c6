# Row decoder: the local wordline lagged the global wordline

## Failure

With today's wordline driver (0.8 um NMOS, 1.6 um PMOS) on GWL, the clock edge reached the addressed local wordline 1.15 ns after the edge at tt, against 0.97 ns for the undivided wordline. The local wordline crossed mid-rail 153 ps after GWL.

## Cause

The local pull-up is a 0.6 um PMOS with its gate on the group select at 0 V and its source on GWL. It conducts only once GWL is a threshold above ground, so the local wordline starts late and follows GWL's edge at about a threshold's distance. At 1.0 V and -40 C the threshold is a larger share of the supply, and the lag grows to about 230 ps.

## Fix

GWL gets a fast edge instead of a wider local pull-up, whose size the drawn array fixes. GWL's PMOS is 3.2 um, with d2 at 0.6/1.2 um and d1 at 0.4/0.8 um ahead of it. Figures below are from the read-path deck of the note on the late complement, schematic periphery with the extracted cell. Today's column is the same deck on commit 5621901, and the new one is on commit c18647f.

| corner | clock to local wordline, today | divided | WLEN to GWL | WLEN to local wordline |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.966 ns | 1.089 ns | 259 ps | 374 ps |
| ss, 1.0 V, -40 C | 1.987 ns | 2.233 ns | 550 ps | 779 ps |
| ff, 1.32 V, 125 C | 0.706 ns | 0.794 ns | 183 ps | 265 ps |

## What remains

The local wordline is still 0.12 ns (tt) to 0.25 ns (ss) later than today's wordline. The replica's wordline passes through a copy of the local gate, so SAE moves with it and the split at SAE is kept. A 4.0 um pull-up with d2 at 0.8/1.6 um gained only 15 ps more at tt for about 10 fC more charge per access, and was not kept.
