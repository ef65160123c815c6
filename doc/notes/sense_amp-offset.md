# Sense amplifier offset dominated by the regenerative pair

The first StrongARM latch had a 2.0/0.15 um input pair (0.3 um²), a 1.0/0.13 um regenerative NMOS pair and a 3 um tail. The sa_offset bench (schematic, ss, 20 samples) gave a sigma of 20.3 mV, well above the 7 mV expected from the input pair alone.

We ran the bench with the kit's mismatch switched off (mm_ok=0) on every device but one pair at a time (ss, 12 samples each):

| pair left with mismatch | sigma |
|---|---|
| input pair | 4.9 mV |
| regenerative NMOS pair | 19.4 mV |
| cross-coupled PMOS pair | 0.8 mV |

The input pair's gain before regeneration is about 2 Vt over its overdrive. With both inputs near vdd and a wide tail the overdrive was large, so the gain fell near 1 and the regenerative pair's threshold mismatch reached the input almost undivided.

Fix:
- the tail is narrowed to 1.5 um, so the input pair works near threshold and its gain rises;
- the input pair is widened to 4.0/0.15 um (0.6 um²) to keep the clock-to-decision time;
- the regenerative NMOS pair is enlarged to 2.0/0.2 um (0.4 um²).

The same bench then gave a mean of -4.6 mV and a sigma of 9.3 mV (schematic, ss, 20 samples), and the SAE-to-DOUT delay at a 125 mV split stayed near 650 ps at ss.
