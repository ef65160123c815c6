# Macro: energy per write over 1.5 pJ

## Failure

The macro bench at tt (1.2 V, 27 C, schematic) gave 1.93 pJ per write cycle and 1.72 pJ per read cycle, against the specification's 1.5 pJ and the plan's budget of 1.0 pJ.

## Where it goes

We split the supplies of a copy of the macro deck by block, and then the control's supply by group, and integrated each over the first three write cycles of the pattern (tt, schematic, ngspice run of the modified deck, not a signoff bench):

| part | pJ per write |
|---|---|
| ctrl: eleven input and pulse flops | 0.42 |
| ctrl: write timer (four delay-cell stages) | 0.31 |
| ctrl: WLEN gate and driver | 0.13 |
| ctrl: PREB buffer | 0.11 |
| ctrl: clock buffer, address copy, end logic | 0.21 |
| prech_wd: restoring the bitlines and data lines | 0.40 |
| replica | 0.16 |
| rowdec, colmux, sense amplifier, array | 0.15 to 0.25 |

Two causes stand out:
- The write wordline stays open for 1.85 ns at tt, so the 15 half-selected cells of the row discharge their bitlines almost fully, and precharge has to restore all 16 columns.
- The delay cells of the write timer switch slowly by design and draw through-current in the next gate for most of the pulse.

## Not fixed yet

The row stays pending with its figure. The candidates are a write timer without delay cells, a write pulse cut to the plan's two flip times at fs (three stages instead of four), and a replica wordline that stays off in writes, where SAE is not used.
