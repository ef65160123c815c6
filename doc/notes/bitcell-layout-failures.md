# Drawn bitcell and array failures

## Gate contacts too close to the PMOS necks

The first drawn cell failed Cnt.e twice. The contacts that feed the PMOS gates sat 0.14 um from the heads of P1 and P1B, as planned, but only 0.085 um from their 0.15 um necks, which are active too. Moving the contacts away from the necks left too little room for the P1 gate, which then stepped up beside P2 and came within 0.13 um of the other stack's contact pad. We now take the P1 gate straight from the bar in the well gap, above P2's xp head, and put each contact 0.295 um from its device's centre. The width of the cell fell from 8.09 um to 8.01 um.

The same run also failed pSD.c1 at the substrate tie, where the implant was 0.02 um short of the tie's ends, and M1.b at a 0.05 um notch beside P2's q contact. Both were widened.

## Implant holes in the array

The single cell passed DRC, but the array failed pSD.l 240 times. The implant is notched at each well tie so that it stays 0.03 um from the tie. In the array, the notches of two mirrored rows meet and leave a hole of 0.47 x 0.36 um (0.17 um²) in the implant, under the least enclosed area of 0.25 um². The cell alone can't show it. We deepened each notch to 0.5 um, so the hole is 0.47 x 1.0 um. Every change to the cell's edges must be checked on the array as well as on the cell.

## Array schematic without its cell

LVS of the array stopped at once because cells/array16.spice instantiates bitcell without defining it. The array's configuration now lists cells/bitcell.spice as a second schematic file, and neither netlist was changed for it.

## Standby run void on the extracted array

On the extracted array the standby bench printed i_ua = 0.897 at ff (1.32 V, 125 C), and then stopped, because it reads the gate current of XN1B in cell XR0C0 by its schematic device name. Extraction renumbers devices, so the vector doesn't exist and the run gives no value. The cause and its fix are finding P2 of the design review ("Review of the plan for the drawn core, the model and the logic"): the bench must take the pull-down's gate current from a kit device of the same size in the same deck. Until then the standby row of the drawn array can't pass. The checkerboard start is unaffected, since signoff maps v(xarray.xr0c0.q) to the flat node xr0c0_q.
