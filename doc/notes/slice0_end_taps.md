# Taps 0 and 12 weighed too much

A unit's weight in the window is the charge it holds for a volt of input: its MIM and its share of the fixed parasitic to ground, to the gate lines and to P1, at the moment its sampling finger opens. Coupling to the inputs and to the node's own half bus is left out, because the off fingers and the join through P1 remove it (doc/notes/slice0_input_coupling.md). Every row of pfb_slice0 has the same stub from its strip to its switch fingers, about 1.9 fF, which a 6-unit row shares among six units and taps 0 and 12 carry on one.

The extraction of the tree at bfb4b03 (`signoff extract signoff/iwaku_sampler.toml pfb_slice0`, read with `python3 layout/checks.py weights`) gave:

| Row | MIM | Fixed parasitic | Weight a unit | From the mean |
|---|---|---|---|---|
| 6-unit row | 150.04 fF | 10.54 fF | 26.763 fF | -0.23 % |
| 5-unit row | 125.03 fF | 9.10 fF | 26.826 fF | 0.00 % |
| tap 0 | 25.01 fF | 3.33 fF | 28.337 fF | +5.63 % |
| tap 12 | 25.01 fF | 3.33 fF | 28.333 fF | +5.62 % |

so the test mode read taps 0 and 12 about 5 % high.

## Cause

The 2 fF budget for the fixed route was met a row, not in proportion to the units. A 1-unit row sits where the dummy ring is open and faces the switch column, and it needs a whole stub to reach its fingers.

## Fix

The MIM of taps 0 and 12 is trimmed to 3.875 um square (23.14 fF), with its spine-side edge and its row centre where a full unit's would be, so the stub and the fixed run of TopMetal1 stay those of every other row. The schematic carries the same size, and LVS compares it. The trim was set from the extraction: each 5 nm of side moves the tap by about 0.06 fF (0.2 %).

The extraction of the new drawing, read the same way:

| Row | MIM | Fixed parasitic | Weight a unit | From the mean |
|---|---|---|---|---|
| 6-unit row | 150.04 fF | 11.18 fF | 26.869 fF | -0.05 % |
| 5-unit row | 125.03 fF | 9.70 fF | 26.947 fF | +0.24 % |
| tap 0 | 23.14 fF | 3.77 fF | 26.908 fF | +0.09 % |
| tap 12 | 23.14 fF | 3.76 fF | 26.902 fF | +0.07 % |

The mean is 26.883 fF a unit, and `layout/checks.py weights` fails an extraction whose rows spread by more than 1 %. The fixed parasitic of every row rose by about 0.6 fF with the off finger's top-plate strip and its Metal2 to the row's via.

The transistors add a fixed part that the wiring extraction does not hold: the ends of the top-plate strips, about 0.38 um of junction edge on the sampling finger's strip and 0.68 um on the off finger's, some 0.02 fF a row at 0.4 V. On a 1-unit tap that is under 0.1 %, so the trim leaves it out.

## On the transistors

The testmode bench at tt on the trimmed drawing (`signoff sim signoff/iwaku.toml testmode --corner tt`) reads tap 0 at 1.003 units and tap 12 at 1.017, against 1.046 to 1.063 before, with the coefficient error at 0.12 % and the predicted side-lobe at 56.4 dB. Tap 0 is within the 1 % of the project's own row end_taps, tap 12 is not. In the CI run of 2456b3d tap 12 reads 1.017, 1.012, 1.011 and 1.026 units (tt, ss_hot, ss_cold, ff_hot) and tap 0 1.003, 0.994, 0.998 and 1.011. The two taps carry the same fixed parasitic within 0.01 fF and the model reads them both at 1.00, so what is left on tap 12 is not its weight. Tap 12 is the last tap sampled, and P1, which joins every top plate to its half bus, rises with phi2 of the same cycle. An overlap of tap 12's turn-off with P1's rise was the first suspect, but the phases bench at tt puts 0.84 ns between tap 12's gate line falling through 0.5 V and P1 rising through it. The cause is not found yet, and the row stays open.
