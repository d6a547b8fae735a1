# Units not cleared at the slow corners

With the test buffer mended (doc/notes/testbuf_kickback.md), the window still leaned at ss_hot and ss_cold, now the other way: the taps read late in the sequence came out high (tap 7 at 37.18 units against tap 5 at 36.75 at ss_hot, on X0). A fit of the 13 X0 readings to a gain, an offset and a share of the previous reading gave 1.45 % (ss_hot) and 1.09 % (ss_cold) of the previous frame in each reading, and none at tt and ff_hot.

## Cause

R and P1 clear every unit to VCM in the one phi1 window of cycle 15. A testmode deck with the select sequence zero, 3, zero, zero at ss_hot saved the half buses and four unit groups. After the window, the units of the branch that had carried the signal still held 1.4 to 2.9 mV of the 25 to 50 mV they had carried (about 6 %), and the next frame, with no tap fired, read 0.288 mV on X0. The 4 um reset switch, through which each half and its 30 units discharge, sets that time constant, and the kicked R line has its least overdrive at the slow corners.

## Fix

The reset switches are 8 um, and the R line's boost capacitor grows to 23.5 um, as for the F1 line, which carries the same 128 um of switch. In the same deck the units then keep 0.2 to 0.4 mV (0.9 %) and the zero frame reads 0.044 mV on X0 (0.18 % of the frame before). Each half bus carries about 3 fF more of junction.

The testmode bench also reads TOUT from 70 to 90 % of each VALID window instead of 40 to 60 %. The output follower settles on the tester's 5 pF with a time constant of 6 to 8 ns, and at ss_hot TOUT still moved by 1.8 % of a full-scale step between 40 and 60 % of the window.

Over the testmode bench at all four corners (run alone on this tree, with the last zero reading taken up to 86 % of its window because that run's record ended 5 ns early), the coefficient error is 0.33 to 0.40 % and the slow corners no longer lean. The predicted side-lobe stays at 51.8 to 52.9 dB. What is left is a gain per branch that is the same at every corner, about -0.16 unit on branch 0 and +0.15 unit on branch 3. With the four branch gains equalized, the same readings give 56.7 dB at tt, so the next step is to find which half capacitances set it.
