# First frame after reset read the units' power-up charge

In test mode the first frame after reset read tap 0 at 3.75/240 at ff_hot (6.87 % of the largest coefficient, against 3 %), and 0.06 to 0.40 units high at the other corners. X0's common mode in that frame sat at 0.10 V (tt) and 0.12 V (ff_hot), against 0.416 V in every later frame (testmode bench of the earlier clean-clone CI run).

## Cause

While RST_N was low the sequencer held R on but P1 off. R only reaches the half buses, so every unit kept whatever charge it had at power-up, and the first frame marked VALID sampled one tap against 239 units left at those levels.

## Fix

P1 is now held on with R during reset (its register resets to 1) and falls at the first rising phi2 after release, so every unit is cleared to VCM through its sharing switch and the bus reset in each phi1 window of reset. RST_N must therefore stay low through at least one whole phi1 window after the supplies are up. The channels and testmode decks now start with ramped supplies and the units of branches 1 to 3 at 0.8 V (P) and 0 V (N), release reset in opposite clock phases (low phase in channels, high phase in testmode with TEST_EN high and select 0), and read their first VALID frame. The channels bench prints first_frame_offset_mv, the largest output of that zero-input frame, and the testmode bench uses the first frame as tap 0's reading.

## Bench fault found in the clean-clone run

The first testmode deck with this start-up released RST_N at 2.2 ns, 0.7 ns after the supplies reached their level and inside the first phi1 window, so no whole window of reset came after the ramp. In the clean-clone CI run tap 0 then read 1.27/240 (tt), 13.9/240 (ss_hot), 2.54/240 (ss_cold) and 1.24/240 (ff_hot), and the coefficients row failed at ss_hot (32.2 %). The channels deck, which releases at 3.5 ns, after the end of the first phi1 window (which opens during the ramp), gave a first frame within 0.18 mV at every corner in the same run. The testmode deck now holds RST_N low for three clock cycles after the ramp.
