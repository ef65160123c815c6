# Row decoder: the global wordline's complement fell with the wordline

## Failure

In the first cut of the divided wordline, GWLB was driven from d1 by a 0.6 um NMOS and 1.2 um PMOS, with d1 at 0.3/0.6 um and GWL's driver at 0.8/1.6 um as before. At tt GWLB crossed mid-rail only 3 ps before GWL, so the open group's GWLB pull-down was still on while the local pull-up began to pass GWL. A second cut with GWLB's driver at 1.2/1.6 um and GWL's NMOS widened to 1.2 um left GWLB back up only 12 ps before GWL was half down.

## Cause

One stage ahead is not the same as earlier. GWLB's driver carries 37.5 fF of wire on its own, while the extra stage on GWL's path (d2) drives only the gates of GWL's driver and takes a few tens of picoseconds. A wider GWL pull-down speeds the fall on which GWLB must lead.

## Fix

- GWLB's driver is 1.2 um NMOS and 1.6 um PMOS, and d1 is 0.4/0.8 um to carry it.
- GWL's NMOS stays at 0.8 um, so GWL falls well after GWLB is back up. The fall is not on the read path, since the group select and GWLB close the local wordline.

Leads of GWLB over GWL at mid-rail, schematic periphery with the extracted cell, on commit c18647f:

| corner | GWLB low before GWL is half up | GWLB back up before GWL is half down |
|---|---|---|
| tt, 1.2 V, 27 C | 25 ps | 51 ps |
| ss, 1.0 V, -40 C | 52 ps | 110 ps |
| ff, 1.32 V, 125 C | 16 ps | 42 ps |
| sf, 1.0 V, -40 C | 27 ps | 114 ps |
| fs, 1.0 V, 125 C | 48 ps | 55 ps |

The deck is the model's read-path deck with the accessed row split into four groups through four local gates each row (64 in all), 15 more cells of the read column, the global lines at 37.5 fF each, group 0's select from a NAND of WLEN and a NOR of CAQ3 and CAQ2, and the other three selects at VDD, run with `signoff sim` at each corner.
