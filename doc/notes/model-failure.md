# Model: read and write failure against supply

The failure part of the model (model/failure.py) gives the probability that a cell fails a read or a write, P = Φ(-μ/σ), at 0.2, 0.5, 0.9, 1.0, 1.1, 1.2 and 1.32 V at each corner. μ is the margin of the nominal extracted cell, and σ comes from each device's sensitivity to the kit's four mismatch terms.

## Margins

The margins are those of the margins bench. The model reads benches/margins.sp as a template, keeps its circuit and its control lines, and repeats the control lines once for every run, after `alterparam vdd`, `reset` and at most one `alter`. Only the two figure lines are renamed for each run, and the two lobes of the butterfly are printed beside the read SNM. A change to the bench's definitions therefore reaches the model unchanged. The nominal cell is the corner's model set without mismatch.

## Sigma

Every device of the extracted cell counts as its own device, as in the kit's sampling: 14 devices, the pull-downs as two 0.3 um fingers each. Each of the four terms is moved by one sigma in its own run, so a supply takes 57 runs. The sigmas are read at run time from the kit's sg13g2_moslv_mismatch.lib, found beside the cornerMOSlv.lib that signoff's header loads.

| device | threshold | mobility | width | length |
|---|---|---|---|---|
| access, 0.2/0.13 um | 24.2 mV | 3.1% | 4 nm | 2 nm |
| pull-down finger, 0.3/0.13 um | 19.7 mV | 2.5% | 4 nm | 2 nm |
| PMOS, 0.15/0.3 um | 10.4 mV | 1.6% | 4 nm | 2 nm |

σ² = Σ over devices and terms of (Δm per one sigma)². The threshold terms carry 96% of the read variance and 95% of the write variance at tt and 1.0 V. Length is the largest of the rest for the write, and mobility for the read.

The read SNM is the lesser of the butterfly's two lobes, and the nominal cell's lobes are equal, so the read SNM itself has no derivative there. We linearise each lobe, take their correlation from the same sensitivities (-0.13 to -0.45 over the corners and supplies), and take the mean and sigma of the lesser of the two from Clark's moments of the minimum of two Gaussians. The read fails when either lobe is below zero, P_read = Φ(-μ1/σ1) + Φ(-μ2/σ2). The joint term is dropped, since the lobes are anti-correlated.

The write margin's sweep steps by vdd/1000, so every difference is rounded to 1 mV at 1.0 V. Over 56 terms we estimate that this adds about 1% to σ.

## Attempts at tt, 1.0 V

The margins bench gives a read SNM sigma of 9.49 mV and a write margin sigma of 22.78 mV over its 200 runs. The first row was run through the model's own code outside signoff, on the header and netlist of a tt run at 1.0 V, and the others come from the bench run named below.

| attempt | read SNM σ (mV) | write margin σ (mV) | runs a supply |
|---|---|---|---|
| central differences, the cell and the bench's write path devices, lobes combined | 9.55 | 21.30 | 153 |
| forward differences, the cell only, read SNM linearised as one margin | 6.89 (-27%) | 21.00 | 57 |
| the same, σ of one lobe taken as the read SNM's | 12.16 (+28%) | 21.00 | 57 |
| the same, lobes combined (the model) | 9.50 (+0.1%) | 21.00 (-7.8%) | 57 |

Linearising the read SNM as one margin misses by 27%, because each run follows whichever lobe went down, and one lobe alone misses by 28%. Both were dropped. Central differences took 100 s a supply and moved no sigma by more than 1.3%. The bench's write driver and mux gates moved the write margin by at most one 1 mV step each and the read not at all, so they are left out.

## Hand check of one sensitivity

Raising the threshold of the q-side access device (X9, σ 24.2 mV) by one sigma lowers the write margin by 20 mV at tt and 1.0 V (20.5 mV by central differences). The sign is right, since a weaker access device needs a higher wordline to overcome the PMOS stack. At the flip the access device, with its source on the low bitline, must carry the stack's current, so to first order the flip point moves one for one with its threshold, which gives 24 mV. The simulated 0.85 of that is a little less, because a higher wordline also drives the qb-side access device harder, which helps the write (that device's own sensitivity has the same sign, -3 mV per sigma).

## Results at 1.0 V

Model figures are from `MODEL_PARTS=failure,upset signoff sim signoff/sram256.toml model --corner C --samples 0 --out build/sim_model_C` (the failure part alone gave the same figures) and the bench's from `signoff sim signoff/sram256.toml margins --corner C --samples 200 -j 2 --at vdd=1.0 --out build/sim_margins_C`, both on the extracted cell, run on 2026-12-23. The model's mean of the read SNM is the lesser lobe's mean from Clark's moments, and μ is the nominal cell's.

| corner | read μ / mean (mV) | read σ model | read σ bench | gap | write μ (mV) | write σ model | write σ bench | gap |
|---|---|---|---|---|---|---|---|---|
| tt | 196.6 / 189.0 | 9.50 | 9.49 | +0.1% | 393 | 21.00 | 22.78 | -7.8% |
| ss | 238.3 / 230.8 | 9.77 | 9.91 | -1.4% | 303 | 21.68 | 22.25 | -2.6% |
| ff | 118.6 / 111.2 | 9.12 | 9.00 | +1.3% | 505 | 22.65 | 23.44 | -3.4% |
| sf | 238.9 / 231.2 | 9.78 | 9.86 | -0.8% | 308 | 20.86 | 22.16 | -5.9% |
| fs | 129.0 / 121.7 | 9.06 | 8.97 | +1.0% | 501 | 21.73 | 23.35 | -6.9% |

The bench's means are 187.8, 229.3, 110.2, 229.9 and 120.5 mV for the read and 392.7, 301.8, 504.0, 307.2 and 500.3 mV for the write. Every sigma is within 8% of the bench's. The write sigma is low at all five corners, by 3 to 8%. The bench draws the same samples at every corner (its write margins at tt and ss correlate at 0.999 sample by sample), so its sampling error, about 5% on a sigma from 200 runs, is common to all corners. One draw that is wide in the access device's threshold explains the pattern, and nothing was fitted to it.

To check this we reran each of the bench's 200 sample decks with its control section replaced by an operating point and a print of the 56 drawn parameters of the cell, and applied the model's sensitivities to those draws. The draws of X9's threshold have a sigma of 1.062 of the kit's, at every corner. On the bench's own draws the linear model gives these sigmas.

| corner | read σ, linear model on the bench's draws | read σ bench | write σ, linear model on the bench's draws | write σ bench | correlation with the bench, run by run (read, write) |
|---|---|---|---|---|---|
| tt | 9.45 | 9.49 | 22.10 | 22.78 | 0.991, 0.993 |
| ss | 9.86 | 9.91 | 22.78 | 22.25 | 0.988, 0.997 |
| ff | 8.96 | 9.00 | 24.14 | 23.44 | 0.993, 0.993 |
| sf | 9.79 | 9.86 | 22.06 | 22.16 | 0.988, 0.998 |
| fs | 8.92 | 8.97 | 23.17 | 23.35 | 0.992, 0.998 |

On the same draws the write sigma agrees within 3% at every corner, so the linearisation holds and most of the model's gap to the bench is the bench's sampling.

## Against supply

log10 of the probability of a failed read and a failed write, model, extracted cell, same runs.

| supply (V) | tt read | tt write | ss read | ss write | ff read | ff write | sf read | sf write | fs read | fs write |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.2 | -2.2 | -2.1 | -4.9 | (lost) | -1.1 | -4.1 | -15.1 | -0.01 | -3.0 | -11.9 |
| 0.5 | -16.6 | -5.6 | -21.7 | -1.4 | -11.4 | -16.5 | -28.8 | -0.45 | -8.2 | -18.9 |
| 0.9 | -51.3 | -52.0 | -68.2 | -27.8 | -22.5 | -89.4 | -72.3 | -28.6 | -25.6 | -82.0 |
| 1.0 | -58.1 | -77.7 | -82.6 | -44.0 | -23.2 | -109.7 | -81.3 | -48.9 | -27.7 | -117.2 |
| 1.1 | -64.4 | -101.7 | -95.0 | -65.7 | -23.2 | -154.9 | -89.8 | -68.2 | -29.1 | -149.3 |
| 1.2 | -69.9 | -137.8 | -106.6 | -92.5 | -22.4 | -181.2 | -98.5 | -101.2 | -29.5 | -183.5 |
| 1.32 | -75.3 | -182.6 | -121.0 | -128.0 | -20.9 | -240.1 | -110.0 | -133.2 | -29.2 | -237.5 |

At the cold corners with slow NMOS the write fails first as the supply falls. At sf the nominal write margin is 7 mV at 0.5 V and -44.6 mV at 0.2 V. At ss and 0.2 V the cell loses its 1 to the low bitline before the wordline rises, which the margins deck reads as -vdd. That is a failure to hold, not a write margin, so the model counts such runs (wm_lost_runs) and leaves the write figures out at that supply. At ff the read margin is nearly flat above 0.9 V (113 to 119 mV).

## Failure map

The controller's bench plants the cells that the model puts at risk at a low supply (tests/cases/failmap_low_supply.txt). We chose 0.2 V at tt, where the model expects 3.8 of the 256 cells at risk. At 0.5 V and above it expects fewer than 0.001. `python -m model.failmap` draws each cell's two lobes, with their correlation, and its write margin from numpy default_rng(1), and lists the cells with a margin below zero. The draw put 8 cells at risk, 3 by read disturb and 5 by write failure.

## Cost

Seven supplies take 399 runs, about 0.5 s each, so the failure part takes 3.2 minutes of one core a corner (189 s at tt).
