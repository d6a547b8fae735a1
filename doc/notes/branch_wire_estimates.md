# Wire estimates of branches 1 to 3

After the test buffer and the unit clearing were mended, the test-mode window still leaned by branch, the same at every corner: about -0.16 unit on branch 0 and +0.15 unit on branch 3, for a predicted side-lobe of 51.8 to 53.1 dB against the 55 dB of the project's own row (clean-clone CI run of 381a2aa).

## Cause

Branch 0 is drawn and simulated from its extraction. Branches 1 to 3 are schematics whose top plates carry a wire estimate taken from branch 0, 1.545 fF a unit and a 1.89 fF stub a row, all of it to ground. In the extraction, part of that total is not to ground. A 5-unit row of tap 4 carries 9.05 fF to VSS, 0.26 fF to the input line VINP and 0.26 fF to its own half bus, and a 6-unit row 0.31 fF to each. Neither coupling holds a sample. During the sampling window both ends of the first sit at the input, and the second is shorted out when P1 joins the top plate to its half bus. Lumped to ground, they made every unit of branches 1 to 3 sample about 0.1 fF (0.4 %) more charge than a unit of branch 0.

The window model (iwaku/model.py, fed with the extracted branch 0 and the schematics of the others) shows the same lean. It gives 51.1 dB at tt with no mismatch, and the branch sums come out as 59.77, 60.13, 60.00 and 60.09 units.

## Fix

The estimates of pfb_slice13 and pfb_slice2 now follow the extraction's split. A top plate carries 1.44 fF a unit and 1.90 fF a row to ground (which fits the extracted 1-, 5- and 6-unit rows within 0.01 fF), and 0.052 fF a unit to the input line and the same to its half bus. The half-bus estimates lose what the top-plate coupling now carries, so each node's total is as before. With these cells the model gives 56.4 dB and 0.14 % of coefficient error at tt with no mismatch. What it still shows is the stub of the 1-unit taps 0 and 12 (3.33 fF on 25 fF), which reads them 5.6 % of a unit high.

The testmode bench on these cells (`signoff sim signoff/iwaku.toml testmode` at each corner, four runs at once on this tree) predicts a side-lobe of 56.7 dB (tt), 56.5 dB (ss_hot), 56.4 dB (ss_cold) and 56.2 dB (ff_hot) from the transistors' test-mode readings, against 52.5, 52.8, 53.1 and 51.8 dB before, and the coefficient error falls from 0.33 to 0.40 % to 0.17 to 0.25 %. The project's own row window_prediction (55 dB) is met at every corner. The window bench (the model with mismatch, 16 seeds) gives 54.9 to 56.9 dB at tt and 54.8 to 56.6 dB at ff_hot, against 50.1 to 51.9 dB and 49.7 to 51.4 dB with the old estimates.
