# Half bridge left 0.2 to 0.3 % of a step at the slow corners

The settling bench joins branch 1's half A, charged to the top of the range, to its half B at VCM through the P2 bridge on the real P2 line, and reads the difference left between the halves when the bridge opens. With P2 in the phi2 window of cycle 13 alone it left 0.18 % at ss_cold and 0.29 % at ss_hot (0.004 % at tt), against the 0.1 % settling budget. The F1 join in the same bench left 0.005 % and 0.018 %.

## Cause

The kicked P2 line carries 160 um of bridge and reaches 90 % of its level 1.1 ns after the window opens at the slow corners, so the bridge conducts for about 1.7 ns, and its charge has to pass both halves' sharing switches as well. X0 and X2 are built from the A halves only, so whatever stays behind in the half where a tap sampled reads as a larger coefficient for the taps of half A and a smaller one for those of half B.

## Fix

P2 is now a level, like P1. It is registered on the rising phi2 of cycle 12 together with P1 and falls on the rising phi2 of cycle 13, and its driver's window input is tied high. The bridge then conducts for 4.8 ns, and the residue is 0.001 % (ss_cold), 0.003 % (ss_hot) and 0.004 % (tt) in the settling bench. The halves still split a whole phase before F1. ro_en and p2_en are now the same register, so synthesis inserts a buffer to give each output its own driver.
