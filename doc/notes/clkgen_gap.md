# Clock generator gap above 0.6 ns at ss_hot

The first cut of pfb_clkgen set its non-overlap gap with four inverters of L = 0.3 um in each feedback path. With lumped receiver loads (450 fF on PHI1, 250 fF on PHI2) the gap was 0.34 ns at ff_hot and 0.63 to 0.65 ns at ss_hot, against the 0.3 to 0.6 ns window.

## Cause

The gap is a sum of gate delays, and gate delay in this kit grows by a factor of 1.9 to 2.2 from ff_hot (1.32 V) to ss_hot (1.08 V, 125 C). The window allows a factor of two, so the gap has to be centred with almost no margin. An rppd and cap_cmim RC in place of two inverters was tried, because rppd moves by only 21 % over the corners. It made the spread worse (a factor of 2.1 to 2.2), because the receiving inverter switches late on the slow ramp when VDD/2 is close to the threshold at ss.

## Fix

The inverter chain stays, with L = 0.28 um. The gap is then 0.31 to 0.33 ns at ff_hot and 0.59 to 0.61 ns at ss_hot with the lumped loads (a dev deck of the clock generator alone). The phases bench measures it on the real loads at every corner.
