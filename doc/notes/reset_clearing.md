# First frame after reset read the units' power-up charge

In test mode the first frame after reset read tap 0 at 3.75/240 at ff_hot (6.87 % of the largest coefficient, against 3 %), and 0.06 to 0.40 units high at the other corners. X0's common mode in that frame sat at 0.10 V (tt) and 0.12 V (ff_hot), against 0.416 V in every later frame (testmode bench of the earlier clean-clone CI run).

## Cause

While RST_N was low the sequencer held R on but P1 off. R only reaches the half buses, so every unit kept whatever charge it had at power-up, and the first frame marked VALID sampled one tap against 239 units left at those levels.

## Fix

P1 is now held on with R during reset (its register resets to 1) and falls at the first rising phi2 after release, so every unit is cleared to VCM through its sharing switch and the bus reset in each phi1 window of reset. RST_N must therefore stay low for at least one full clock cycle. The channels and testmode decks now start with ramped supplies and the units of branches 1 to 3 at 0.8 V (P) and 0 V (N), release reset in opposite clock phases (low phase in channels, high phase in testmode with TEST_EN high and select 0), and read their first VALID frame. The channels bench prints first_frame_offset_mv, the largest output of that zero-input frame, and the testmode bench uses the first frame as tap 0's reading.
