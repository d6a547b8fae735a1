# Slow turn-off in the ordered bootstrap

At turn-off the pass device must be off before the gate line is discharged. Otherwise the pulldown draws the boot charge through the pass device, the boot capacitor is pulled down with it, and the input device, still on, drags VIN before the sampling switch has opened. At turn-on the pulldown must have stopped before the pass device opens, or it drains the boot capacitor.

Our first two ordered versions kept this order but were slow. Measured in the sampler bench at tt (they were not run at other corners):

| Version | PHI1 fall to GATE at half swing | PHI1 rise to GATE at half swing |
|---|---|---|
| Cross-coupled NOR pair driving the pulldown | 0.24 ns | 0.54 ns |
| NAND-based non-overlap, five stages to the pulldown | 0.30 ns | 0.41 ns |

The sample must be taken well inside the non-overlap gap, which is 0.3 ns at its shortest, so neither was usable.

## Cause

The order was built in logic ahead of one pulldown device. The pulldown edge then had to pass through every gate of the non-overlap logic, and the NOR version also drove the wide pulldown through two series PMOS.

## Fix

The order now sits in the pulldown stack itself. Below the protecting cascode there are two devices in series, one on RELEASED (ON inverted, one stage after the pass gate is lifted) and one on DISCHARGE (a second NAND of EN and PHI1, which keeps its 20 um gate off the ON path). The late input is at the top of the stack, where the node below it is already discharged. The pulldown starts three stages after PHI1 falls and stops one stage after PHI1 rises.

| Corner | PHI1 fall to GATE at half swing | GATE fall, 90 to 10% | PHI1 rise to GATE at half swing |
|---|---|---|---|
| tt | 0.15 ns | 42 ps | 0.22 ns |
| ss_hot | 0.22 ns | 65 ps | 0.34 ns |
| ss_cold | 0.22 ns | 54 ps | 0.33 ns |
| ff_hot | 0.12 ns | 42 ps | 0.17 ns |

Note that 0.22 ns at ss still needs the clock generator's gap at ss to be well above 0.3 ns. The sampler bench drives PHI1 alone and does not check this.
