# Energy per read judged at a step limit that had not converged

## Failure

The energy row was judged on the macro bench at tt with the deck's step limit of 80 ps, which gave 1.492 pJ a read against the locked 1.5 pJ. A run at 50 ps had given 1.4998 pJ on the same design, so the margin was smaller than the step's own error, and the row was still written as met.

The macro bench's tt deck of commit c70fc9a at several step limits (gear, reltol 1e-3, KLU, extracted array, schematic periphery, the bench's own 32 reads and 32 writes; the 80 ps row through `signoff sim signoff/sram256.toml macro --corner tt`, the others by ngspice on copies of that deck with the step limit changed, all run side by side with up to seven other runs on 8 cores):

| step limit | read (pJ) | write (pJ) | ngspice CPU-minutes |
|---|---|---|---|
| 80 ps | 1.4920 | 1.4354 | 35.3 |
| 40 ps | 1.5025 | 1.4493 | 39.1 |
| 20 ps | 1.5006 | 1.4466 | 67.3 |
| 10 ps | 1.4966 | 1.4451 | 122.1 |

From 80 to 40 ps the mean read rose 10.5 fJ; from 40 to 20 ps it moved 1.9 fJ, and from 20 to 10 ps it fell a further 4.0 fJ, so the mean does not settle within 2 fJ before 10 ps. The bench keeps 20 ps: a run at 10 ps took 122 CPU-minutes, and on a machine twice as slow that one run would pass CI's limit of 120 minutes. At 20 ps the read was 0.6 fJ over the limit; at 10 ps it was 3.4 fJ under it.

## Cause

- The step: at 80 ps the simulator steps over part of the supply current of each access, and the mean read energy is about 10 fJ low.
- The circuit: a read's local wordline stays open about 0.95 ns, and the three held cells of the open group draw their read current for all of it, against bitlines held near vdd. A short pattern of 8 writes and 8 reads of the diagonal at tt (20 ps, plain ngspice, extracted array) gave, from SAE's rise: WLEN falls 0.24 ns later (kit AOI and NAND, then the inv_2 into WLEN's gates and its 27.5 fF of wire), the group select rises 0.21 ns after WLEN (three stages in colmux), and the local wordline falls 0.13 ns after that. With a supply for each block, the same run gave a read's 1.459 pJ as ctrl 0.531, rowdec 0.223, prech_wd 0.229, colmux 0.186, replica 0.141 and sense_amp 0.149 pJ; in ctrl, the wordline-enable gates took 0.142 pJ and the PREB buffer 0.093 pJ.

## Fix

- The macro deck runs at 1.2 V, the typical corner's supply and no other corner's, with a 20 ps step limit, and the energy row is judged on that run. The other corners keep 80 ps.
- WLEN falls through twice an inv_2's NMOS (XMWLN, 2.96 um; the PMOS stays an inv_2's), and colmux's devices that raise a group select when WLEN falls (XMGgP0, XMGgAN) are twice as wide, 0.8 and 1.0 um. On the short pattern the read's local wordline is open 0.86 ns instead of 0.95 ns.
- The planted write-timer fault's patch named the timer's old 6.5 um line and no longer applied; the first `.ci/run` of this fix was stopped, and the patch names the 8 um line (commit 8bf6159).
- This close is the one that once cut the write's pulse at sf to 1.10 times the shortest. The write timer's long NMOS (XMTAN) is now 8 um long instead of 6.5 um, so the write's wordline closes later by as much as the faster close takes from it.

## Attempts

Each row is the short pattern at tt with a 20 ps step limit (means of its cycles; its reads are about 40 fJ cheaper than the macro bench's 32, because of the address mix), and write_time at sf for the write pulse (`signoff sim signoff/sram256.toml write_time --corner sf`).

| attempt | read | write | read wordline open | write pulse ratio at sf | note |
|---|---|---|---|---|---|
| as committed (c70fc9a) | 1.4590 pJ | 1.4520 pJ | 0.955 ns | 1.378 | |
| a second NMOS pair on WLEN, gated by WE's complement, so only reads close faster | 1.4596 | 1.4594 | 0.905 | | failed: its 3 um of gate on wlen_b and 3 um of drain on WLEN cost what the shorter wordline saved, and read access rose 60 ps; left out |
| the bitline precharge released for the addressed group only | 1.4613 | 1.4549 | 0.955 | | failed: the four group lines cost more than the twelve columns' precharge gates; left out |
| WLEN's NMOS and colmux's close doubled, timer 6.5 um | | | | 1.103 | failed: the write's pulse is cut |
| the same, timer 7.5 um | | | | 1.315 | |
| the same, timer 8.5 um | | | | 1.475 | |
| the same, timer 8 um | 1.4450 | 1.4787 | 0.859 | 1.395 (ss 1.533) | kept |

The longer timer costs energy in each write: its long NMOS's gate swings in every write, and the written pulse at tt is 69 ps longer, so the write costs 27 fJ more on the short pattern. Read access on the short pattern rose 35 ps at tt, since wlen_b carries the wider NMOS's gate.

## Figures of the final run

The `.ci/run` of 8bf6159 on a clean clone (extracted cell and array, schematic periphery) ended SIGNOFF PASS for sram256, bitcell and array16, with every planted fault caught:

- The macro at tt, at the 20 ps step limit: 1.487 pJ a read and 1.473 pJ a write, 13 fJ under the locked 1.5 pJ; read access 1.85 ns.
- write_time's pulse ratio: sf 1.39, ss 1.53, tt 2.56, ff 3.28, fs 3.24 (1.38, 1.50, 2.35, 2.94 and 2.88 before). The design's target of 2 is still missed at sf and ss (signoff/pending, write_pulse_margin).
- Read access at ss 4.00 ns with a split of 152 mV (3.93 ns and 155 mV before), which leaves 105 mV beyond the sense amplifier's offset mean and 4 sigma; 32 of 32 reads and no disturbed cell at every corner. The written cell's q - qb when its local wordline closes is 652 mV at sf and 791 mV at ss (529 and 636 before).
- The written column's bitline stays below the flip level 1.21 to 2.69 ns a write over the corners (1.08 to 2.43 before), the longer timer's cost in the access-phase bench's stated window; every other access-phase case holds at every corner.
- The planted write-timer fault no longer lifts the local wordline to half vdd at any corner, and writes nothing.
- The model reads 5.6 to 7.6% short of the macro bench.
- The macro's run at tt took 60.0 ngspice CPU-minutes and the whole run 69.8 minutes of wall time.

The run's tt deck with a 10 ps step limit (ngspice on a copy, beside the `.ci/run`) gave 1.4826 pJ a read and 1.4717 pJ a write in 118.0 CPU-minutes: 4.0 fJ under the figure at 20 ps, as on the design before, so the read is 17 fJ under the limit there.

The shortest clock period (`make min-period`, doc/timing.md) was not run again on this design.
