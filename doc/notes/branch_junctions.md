# Branches 1 to 3 weighed more than branch 0

The first channels run with the side-lobe frames (`signoff sim signoff/iwaku.toml channels --corner tt` on the tree of fc1c621, branch 0 extracted before its off fingers were drawn, the rest schematic) read channel 0 at 48.2 dB below its centre gain at 0.2138 fs, isolation at 47.1 dB, and 2.37 mV on I in the DC and fs/2 frame, where I should read nothing. I is z0B less z2B, so branch 0 and branch 2 held DC about 0.75 % apart.

## Cause

The window model with the switch terms of the model bench's block runs (block runs at tt on the same netlists) showed why. A top plate of branch 0 carried 0.66 fF of switch capacitance a unit, one of branches 1 to 3 1.00 fF, and the half buses 52.9 to 53.5 fF against 49.4 to 50.0 fF. The model gave 43.6 dB and 1.2 % on I. Three things differed between the drawn branch and the schematic ones:

- The schematic slices had just gained their off fingers and branch 0 had not yet, which alone added 0.3 fF a unit.
- Magic writes branch 0's switches as one finger a row, with the row's sampling and sharing fingers on a shared top-plate diffusion and pre_layout=0. The schematic slices had one device of several fingers for each sub-group, with the kit's own areas and its pre-layout overlaps. With pre_layout=1 the kit adds 9 nm of overlap length, which on the 1.5 um of switch gate that faces a top plate for every unit is about 0.17 fF a unit. The kit also gives a device of several fingers less capacitance than the same width in separate fingers (a 20 um bridge: 11.9 fF as one device of ten fingers, 15.5 fF as ten devices, same junction areas).
- The half-bus estimate kept the top plates' coupling to their own bus lumped to ground. That coupling cancels once P1 joins the two, so each bus carried 0.28 fF more than branch 0's.

A second look at the row stubs showed that they also move the weights. Every row carries about 2.3 fF of stub besides its units' share of wiring, so a unit in a row of four weighed 0.7 % more than one in a row of six. With every unit weighing the same, the model gave 59.4 dB where it gave 55.7 dB with the stubs as they were.

## Fix

pfb_slice13 and pfb_slice2 are now written as branch 0 is drawn:

- one sampling, sharing and off finger a row of up to six units (m for equal rows), each with the junction areas that Magic gives branch 0's rows and pre_layout=0, because their wire estimates come from that same extraction;
- the half bridge as ten 2 um fingers, as drawn;
- wire estimates from the new extraction of branch 0: 1.476 fF a unit and 2.32 fF a row to ground and the lines, 0.051 fF a unit to each input, 0.052 fF a unit and 0.09 fF a row to the half bus, and half buses of 25.38 fF (A) and 24.44 fF (B) to ground, what branch 0's buses hold once their own top plates' coupling is left out, with 0.119 fF to each input;
- the MIMs of 5-unit and 4-unit rows trimmed to 4.025 and 4.015 um, so that each of their units weighs what one of a 6-unit row does with its share of the stub (26.86 fF).

Block runs at tt on these netlists (the model bench's AC and sampling runs, run by hand) give 1.063 fF of switch capacitance a unit on every top plate, 52.87 fF (A) and 53.49 fF (B) on every bus, and held shares of 0.99248 to 0.99282 of the tracked input. The model with those terms gives 59.7 dB with no mismatch and 0.005 % on I. A sine of 42.8 MHz tracked by every tap at once puts every tap's effective sampling instant within 1.4 ps of tap 6's, except taps 0 and 12 at 11 ps early (one unit each, under 0.01 unit of error).

Branch 0's 5-unit rows (one each in taps 4 and 8) still weigh 0.3 % more than its 6-unit rows. Before the switch terms were added, trimming them too moved the model from 58.6 to 59.4 dB; it is not done yet.
