# Floorplan of the sampling core

We draw two cells, pfb_bootstrap and pfb_slice0, with the kit's own device PCells and a short gdstk script. This note fixes their floorplans before drawing. Sizes are those of the schematics in cells/.

## pfb_slice0

Branch 0 holds, per side, tap 0 (1 unit, half A), tap 4 (29 units, half A), tap 8 (29 units, half B) and tap 12 (1 unit, half B). A unit is one 25 fF cap_cmim, 4.03 um square, drawn as its own instance so that extraction and mismatch see every unit.

- The P array and the N array are mirror images about a vertical centre line. The switch spine sits on that line: sampling, gate-load dummy and sharing switches of both sides, and the two half bridges. VINP, VINN and the eight gate lines (GP0, GP4, GP8, GP12, GN0, GN4, GN8, GN12) run vertically in the spine, and the half buses (AP, BP, AN, BN) leave at the bottom edge towards the FFT.
- Each side's 58 units of taps 4 and 8 fill a 6 x 10 grid in which the two positions (2, 4) and (3, 5) hold dummies, so the filled set is point-symmetric about the grid centre. Tap 8's positions are the point images of tap 4's, and tap 4's set is chosen with its centroid on the grid centre, so both groups share one centroid and cancel a linear gradient in both directions. Within each row the two groups alternate as far as the count allows.
- The 1-unit sub-groups of taps 0 and 12 sit outside the grid, in the column next to the spine, beside their sampling and sharing switches, so their fixed route is a few microns.
- A ring of dummy units surrounds each side's grid and the 1-unit taps. Dummy top and bottom plates are tied to VSS.
- Bottom plates (MINUS, Metal5) go to VSS. The Metal5 plates of neighbouring units are joined into one VSS sheet under the array, which shields the top-plate routes above it from the substrate and from lines below.
- Top plates (PLUS, TopMetal1) of a sub-group are joined by TopMetal1 straps along each row, and each strap runs to the sub-group's switch in the spine. Strap length grows with the units it serves, so the part of the route that does not scale with unit count (the run from the grid edge to the switch) stays below 2 fF a sub-group. Every top-plate strap has a VSS strap beside it on the same layer wherever it passes a strap of another sub-group or a gate line.
- Gate lines and half buses in the spine are separated by VSS lines on the same metal and by the VSS sheet below.

## pfb_bootstrap

One cell is drawn and used 26 times. The 1 pF boot capacitor (one cap_cmim of 25.8 um square) takes most of the area, and the transistors sit in a row beside it: the enable gates and inverter chain on one side, the pass, charge, input and bottom-reset devices next to the capacitor's plates, and the turn-off stack (cascode and two pulldowns) at the GATE pin. GATE leaves on one edge towards the slice. The bottom plate node (BOOT_BOTTOM) is kept short because its capacitance to ground divides the boost.

## Parasitic budget

| Item | Budget |
|---|---|
| Weight of a unit with its share of the fixed parasitic (route from its group to its switches) | the same on every row node within 1 % |
| Half bus, each | 5 % of 750 fF |
| Gate line inside the slice | within the 30 fF that the schematic estimated for the whole line |

## As drawn

The review of this floorplan (doc/design_review.rst, rows F1 to F7) changed the slice as follows, and the cells were drawn that way. A later review of the drawn slice added the off fingers, the trimmed end taps, the VSS shields and bridges and the P1 track.

- Each side is a 10 by 6 grid with one sub-group a row. Tap 4 holds rows 0, 3, 4, 7 and 9 and tap 8 the others, with one dummy in the outer column of rows 1 and 7, so both groups have column sum 70 and row sum 131 and share one centroid.
- A row's top plates are one TopMetal1 strip, and a VSS TopMetal1 line runs between rows.
- Every row is its own node with its own sampling and sharing fingers at the spine end (doc/notes/slice0_row_nodes.md). Below them sits an off finger of the same width from the other side's input, gate on VSS, so a held top plate couples to both inputs alike (doc/notes/slice0_input_coupling.md).
- The dummy ring is open on the spine side, and taps 0 and 12 sit at the ends of the column next to the spine. Their MIM is trimmed to 3.875 um square so that their unit weighs what the others do with its stub (doc/notes/slice0_end_taps.md).
- Each half's spine carries both inputs. Every bus jog has a VSS shield between it and the VINX jog below, and every VINX jog has one below it as well.
- P1 runs on a Metal4 track beside the switch column, between the VSS sheets, and joins the centre track at the top edge.
- The two halves' Metal3 VSS sheets are joined across the centre by twelve short bridges, and the layout script stops unless every VSS shape is one metal net (doc/notes/slice0_vss_substrate.md).

| Cell | Area | Extracted wiring |
|---|---|---|
| pfb_bootstrap | 28.2 um x 43.7 um, 1,233 um2 | 91.9 fF |
| pfb_slice0 | 125.7 um x 127.7 um, 16,053 um2 | 1,036.7 fF |

A row node holds its units' MIM and the fixed parasitic to VSS, the gate lines and P1. Its coupling to the inputs and to its own half bus holds no sample and is given apart. The P side is listed, and the N side is its mirror within 0.001 fF.

| Row node of pfb_slice0 | MIM | Fixed parasitic | Weight a unit | To VINP / VINN | To its half bus |
|---|---|---|---|---|---|
| 6-unit row of taps 4 and 8 | 150.04 fF | 11.18 fF | 26.869 fF | 0.313 / 0.312 fF | 0.398 fF |
| 5-unit row of taps 4 and 8 | 125.03 fF | 9.70 fF | 26.947 fF | 0.262 / 0.261 fF | 0.349 fF |
| tap 0 | 23.14 fF | 3.77 fF | 26.908 fF | 0.057 / 0.057 fF | 0.436 fF |
| tap 12 | 23.14 fF | 3.76 fF | 26.902 fF | 0.057 / 0.057 fF | 0.436 fF |

Split by a second layout with one unit more in every row (and no trim), a row of taps 4 and 8 carries 1.470 fF a unit and 2.29 fF a row to VSS, 0.006 fF a unit and 0.03 fF a row to the gate lines and P1, 0.051 fF a unit to each input, and 0.052 fF a unit and 0.09 fF a row to its half bus.

| Line of pfb_slice0 | Wiring | To its own input / the other input |
|---|---|---|
| half bus AP, AN | 28.0 fF | 0.119 / 0.119 fF |
| half bus BP, BN | 27.1 fF | 0.120 / 0.119 fF |
| gate line GP4 / GP8 / GP0 / GP12 | 29.6 / 28.1 / 16.5 / 14.3 fF | 5.09 / 0.25, 4.25 / 0.12, 2.44 / 0.13, 2.50 / 0.07 fF |
| P1 / P2 | 81.9 / 10.3 fF | |
| VINP, VINN | 237.5 fF | 1.3 fF between them |

(Extraction by `signoff extract signoff/iwaku_sampler.toml pfb_slice0`, read with `python3 layout/checks.py weights`; the area is that of the sampling configuration's DRC run. The bootstrap's figures are from private configurations of that cell, with the area and total wiring of its pex run.)
