# Held top plates of branch 0 followed their input

Each row of pfb_slice0 samples its input through one finger and then holds. Once the finger is off, its source and drain strips still couple the top plate to the input line, and the half bus couples to the input through the jogs of the spine. The charge that a top plate carries when the output switch opens then holds a part of the input at that instant. For X0 this acts as a fourteenth tap, and neither a DC test nor the channel-1 agreement can see it, because equal couplings cancel in channels 1 and 2.

The extraction of the tree at bfb4b03 (`signoff extract signoff/iwaku_sampler.toml pfb_slice0`, read with `python3 layout/checks.py weights`) gave these couplings, the N side being the mirror:

| Node | To its own input | To the other input |
|---|---|---|
| 6-unit row | 0.313 fF | 0 |
| 5-unit row | 0.262 fF | 0 |
| taps 0 and 12 | 0.057 fF | 0 |
| all twelve rows of a side | 3.144 fF | 0 |
| half bus AP | 1.014 fF | 0 |
| half bus BP | 0.715 fF | 0 |

## Cause

The row coupling is 0.104 fF a micron of sampling finger and comes from the finger's own Metal1 strips, so it cannot be drawn away. The bus coupling came from each row's VIN jog, which ran 2.5 um below the bus jog of the row above with nothing between them (moving the VIN jog 0.8 um closer raised AP to VINP to 1.46 fF).

## Fix

Beside every sampling finger sits an off finger of the same width from the other side's input, with its gate on VSS and its other terminal on the row's top plate (XOFF in the schematic). It copies the sampling finger's strips and end column, so the top plate couples to VINP and VINN alike and the difference holds no input. Each half's spine carries the other side's input on a VINX track, and the two inputs join their own side's VIN track beyond the ends of the other tracks, VINP at the top edge and VINN at the bottom.

The off finger sits below the bus jog. Its gate's Metal2 runs on into the spine as a VSS shield between the bus jog and the VINX jog, and a second VSS shield runs below the VINX jog, so every bus jog has VSS between it and either input. A third shield separates the half bridge's B strap from the VIN strap of the lowest gate-load dummy, which alone had added 0.095 fF from BP to VINP.

The extraction of the new drawing, read the same way:

| Node | To VINP (P side) | To VINN (P side) |
|---|---|---|
| 6-unit row | 0.313 to 0.318 fF | 0.312 fF |
| 5-unit row | 0.262 fF | 0.261 fF |
| taps 0 and 12 | 0.057 fF | 0.057 fF |
| all twelve rows of a side | 3.149 fF | 3.134 fF |
| half bus AP | 0.119 fF | 0.119 fF |
| half bus BP | 0.120 fF | 0.119 fF |

What the inputs still leave on a side is 0.015 fF from the rows, most of it on the 6-unit row next to tap 0, and 0.001 fF from the buses. The price is input load: each input line now carries 237 fF of wiring in the slice against 116 fF, because it runs in both halves and between VSS shields.

The sampler bench on the new extraction (`signoff sim signoff/iwaku_sampler.toml sampler --corner tt`, five mismatch seeds) gave an SFDR of 84.37 to 87.43 dB against the 62 dB row (84.2 dB before the off fingers, doc/notes/slice0_row_nodes.md) and a tracking residue of 0.00006 to 0.00012 %.
