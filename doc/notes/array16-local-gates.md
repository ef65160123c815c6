# Local wordline gates in the drawn array

The array gained two strips of local wordline gates, each 4.56 um wide, between groups 0 and 1 and between groups 2 and 3. In each row a strip holds the gate of its left group and, mirrored about its centre line, the gate of its right group. The cell's Metal3 wordline is the local wordline of its group and ends on the drains in the strip. GWL and GWLB run over every row on Metal4 and come down to the gate by via stacks, and each group select's complement runs up its strip on Metal2 beside a Metal2 VSS line.

| layer | in the strip | over the cells |
|---|---|---|
| Metal1 | gate contacts, drain strap, GWL strap between the two pull-ups | cell wiring |
| Metal2 | GSB line and VSS line of each gate, via pads | bitlines, VSS and VDD straps |
| Metal3 | local wordline, VSS and VDD rails, via pads | local wordline, VSS and VDD rails |
| Metal4 | GWL and GWLB | GWL and GWLB |

## Local wordlines of groups 1 and 2 joined

The cell draws its Metal3 wordline across its whole width, so cells that abut join their wordlines. Groups 1 and 2 meet with no strip between them, and their local wordlines would have been one net in every row. This was seen on the floor plan, before the first build. Groups 2 and 3 now start 0.21 um further right (Metal3 space), and the top cell bridges the VSS and VDD rails across that gap. The cell itself is unchanged.

## Metal1 end of the group select's via

The first DRC run of the array failed V1.c1 64 times, once in each gate. The Metal1 under the via from the GSB gate contact up to the GSB line enclosed the via by 0.01 um on both sides and by 0.035 um at its upper end. The kit asks for 0.05 um at both ends of one pair of opposite sides. The Metal1 was extended upward by 0.02 um, which keeps 0.18 um to the drain strap's corner, and the next run was clean.

## Standby with the gates

At ff, 1.32 V, 125 C the extracted array draws 0.916 uA (469.9 nA from VDD, 438.3 nA from the bitlines) against 0.897 uA before the strips. The GWL, GWLB and GSB sources carry 7.6 nA together, of which 5.7 nA is sunk by the GWL sources. Most of that comes from the well through the pull-ups' source junctions, so it is already in the VDD current. The bench adds it again rather than subtract it, and the figure is about 6 nA high. The rest of the rise, about 11 nA, is in the VDD current and was not split further.
