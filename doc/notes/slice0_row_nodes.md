# Branch 0's large groups carried one extra unit of wiring

The first drawing of pfb_slice0 put each sub-group on its own rows of up to six units, with tap 4 on rows 0, 3, 4, 7 and 9 of a 10 by 6 grid a side and tap 8 on the others, and joined the five rows of a group into one node with a 78.3 um Metal5 line. Extraction gave every sub-group the same route per unit (1.54 to 1.55 fF), but taps 4 and 8 carried a fixed part of 26.5 and 27.1 fF (signoff extract on a private configuration of the cell, a second layout with one unit more in each group to separate the two parts).

## Cause

A tap's weight in the window is the whole capacitance that samples it. The join line added about one unit to taps 4 and 8 and nothing to the others, which takes the 13-tap response from 59.6 dB to about 41 dB of side-lobe suppression (w4 = w8 = 30 in the tester procedure's side-lobe calculation). The join existed only because the schematic had one node a group.

## Fix

Every row is now its own node with its own sampling and sharing fingers at the spine end (0.5 um a unit), and the schematic names the rows likewise, so the rows meet only at VIN and at the half bus. Every row has the same stub, and the fixed part is 1.89 fF a row and 1.90 fF on the 1-unit taps. The per-unit route spreads by 0.002 fF over all nodes, and no tap-4 to tap-8 coupling is extracted. Because the weight error now follows the number of rows a tap needs, the schematics of branches 1 to 3 carry the same 1.545 fF a unit and 1.89 fF a row of up to six units, and the extracted half-bus wiring (27.5 and 27.0 fF), as if drawn the same way. The drawn slice passed DRC with no violation and LVS with 82 devices and 17 ports matched, and its sampler bench gave 84.2 dB at tt and 77.7 dB at ss_cold (signoff sim on a private configuration with both cells extracted).
