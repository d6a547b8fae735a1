# The P half of branch 0 reached VSS only through the substrate

pfb_slice0 is drawn as one half and its mirror. Each half has its own VSS: the Metal5 sheet under the array that the MIM bottom plates join, the Metal3 sheet under the spine, the Metal5 VSS tracks, the TopMetal1 lines between the rows and the ptaps. The two sheets stopped 0.45 um short of the centre line, so that neither half's Metal3 was wider than 30 um, and the only VSS label sat on the N half. The P half's bottom plates, 725 fF a tap, then returned to the pin through substrate resistance on one side only.

LVS passed, because it merges nets that share the substrate through their ptaps. We found no check that would fail on it, so the layout script now makes one.

## Fix

Twelve Metal3 bridges, 1.0 um tall, join the two halves' Metal3 sheets across the centre, one at every switch row and clear of the centre track's landings. Each is narrow, so the joined sheet is nowhere wide enough to need slits.

layout/draw.py writes the GDS only when `checks.vss_problems` finds that every VSS shape is one metal net, the one that carries the VSS label, and otherwise exits with the list of shapes that are off it. The check follows metal only (Metal1 to TopMetal2, the vias and the MIM's own via), and uses Cont only to find the Metal1 over a ptap or a gate, so the substrate, diffusion and poly join nothing. It requires every ptap and every MIM bottom plate on the labelled net, and the slice script adds 212 named points: every dummy unit's top plate, every off finger's gate, every VSS shield, both sheets, the VSS tracks, the TopMetal1 lines and the bridges.

| Layout | VSS nets in metal | Off the labelled net |
|---|---|---|
| tree at bfb4b03 (`python3 layout/checks.py vss`) | 2 | 98 of 196 MIM bottom plates, 15 of 30 ptaps |
| new drawing | 1 | none |
| new drawing without the bridges | 2 | the build stops with 225 problems |

tests/test_layout_checks.py builds small layouts of its own: two pieces joined only through the substrate, or through one ptap, fail; the same joined in Metal1 or through Metal2 and vias pass; a missing label, a missing or garbled file and a MIM bottom plate or a gate off the net fail.
