# Bootstrap layout: first DRC run

The first DRC run of the drawn pfb_bootstrap failed Cnt.g (52 places) and pSD.b (one place).

## Cause

- The gate-bar contacts are 0.16 um wide and centred on 0.13 um fingers, so at the outer fingers they stood out past a poly bar that ended there.
- PASS and CHARGE, placed 0.45 um apart, left a 0.09 um gap between their pSD layers.
- Via1 does not fit on the PCell's 0.16 um Metal1 source and drain strips.

## Fix

The poly bar runs 0.1 um beyond the outer fingers, one pSD covers PASS and CHARGE, and each Metal1 strip is widened to 0.21 um where a Via1 lands. The nBuLay that ntap1 draws needs 2.2 um to another net's n-well (NBL.d) and 1.0 um to NMOS Activ (NBL.e), and those two rules set the row spacing. The cell then passed DRC with no violation and LVS with 27 devices and 6 ports matched (signoff run on a private configuration of the cell).
