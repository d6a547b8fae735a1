# Clock generator gap on its real loads

The non-overlap gap of pfb_clkgen is now set by an RC in each feedback path, and the two output buffers are sized for equal delay on their unequal loads. The gap lies between 0.32 and 0.56 ns at every corner we ran, with mismatch, against the 0.3 to 0.6 ns window.

## Cause

Two things kept the former design outside the window at ss_hot and ss_cold.

- The gap was four long-channel inverters, the NOR and the buffers, all gate delay. Gate delay grows by 1.9 to 2.2 from ff_hot to the slow corners, and the window allows a factor of two.
- The delay chains start at A1 and A2, ahead of the buffers, so a gap is its chain plus the rising buffer's delay less the falling buffer's delay. PHI1 carries about 0.92 pF and PHI2 about 0.13 pF (measured at tt as charge over swing), but both buffers were the same. The PHI1 buffer was about 48 ps slower at ss_hot, which split the gaps into 0.55 and 0.64 ns on the block testbench.

## Fix

| Part | Change | Reason |
|---|---|---|
| Gap delay | inverter (4/2 um), rppd of 0.5 by 9.5 um (about 5 kohm), NMOS and PMOS gate capacitors of 2 by 1 um, inverter (2/1 um) | rppd moves by 10 % with the passives, and gate capacitance falls at ss (oxide 4 % thicker), so the RC part spreads by about 1.15 over the corners |
| PHI2 buffer | 2/1, 4/2, 8/4, 96/48 um (was 2/1, 8/4, 32/16, 96/48) | a fanout of 12 into the last stage gives the PHI2 buffer the delay of the PHI1 buffer on its 0.92 pF, and PHI2 keeps a sharp edge |
| NOR pair, input and PHI1 buffers | unchanged | |

The chains still start at A1 and A2. Taking them from PHI1 and PHI2 puts a whole buffer of gate delay into each gap, and that leaves too little room for the RC to narrow the spread. Note that the buffer balance holds only for the loads above. Scaled from the 48 ps that the unequal loads gave with equal buffers, each 1 % of added PHI1 load shortens the gap after PHI1 and lengthens the gap after PHI2 by about 0.6 ps at ss_hot.

The worst thin-oxide voltage in the cell at ff_hot is 1.45 V (XA12 and XA22, where A1M and A2M overshoot VDD), below the 1.65 V limit.

## Testbench

The clkgen testbench runs six clock cycles (31 ns, 45 to 75 s of one core), which stand for cycles 11 to 15 and 0 of a frame. It drives CLK through 50 ohm with 100 ps edges and loads the cell as pfb_top does:

- two pairs of pfb_bootstrap with their enables moved as the sequencer moves them, and the 22 disabled ones as two instances with m = 11 (with EN low their enable gates hold OFF and DISCHARGE high, so each copy loads PHI1 the same way),
- the six line drivers on PHI1 and PHI2 with their boost capacitors and enables, so that every driver fires in one of the cycles,
- the kit register sg13g2_dfrbpq_1 held in reset, 12 on PHI1 and 18 on PHI2 as in the synthesized sequencer. Its clock pin drives one inverter in any state.

The post script takes each clock edge after 3 ns, finds the one fall of the phase that closes and then the one rise of the other, and fails if either is missing. It prints gap_min_ns and gap_max_ns over the ten gaps. The enable pattern moves a gap by at most 3 ps.

## Results

Block testbench through signoff sim with 12 registers on PHI1 (the four main corners, build/clk/main4) and 13 (the other corners and the seeds, build/clk/all, before the sequencer was synthesized again). The one register moves no gap by more than 0.5 ps.

| Corner | Process | VDD | Temperature | Passives | gap_min_ns | gap_max_ns |
|---|---|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical | 0.401 | 0.406 |
| ss_hot | ss | 1.08 V | 125 C | wcs | 0.523 | 0.527 |
| ss_cold | ss | 1.08 V | -40 C | wcs | 0.537 | 0.548 |
| ff_hot | ff | 1.32 V | 125 C | bcs | 0.333 | 0.338 |
| ss_cold_high | ss | 1.32 V | -40 C | wcs | 0.416 | 0.420 |
| ff_hot_low | ff | 1.08 V | 125 C | bcs | 0.384 | 0.392 |
| sf | sf | 1.2 V | 27 C | typical | 0.414 | 0.419 |
| fs | fs | 1.2 V | 27 C | typical | 0.390 | 0.395 |
| sf_low | sf | 1.08 V | 27 C | typical | 0.466 | 0.472 |
| fs_low | fs | 1.08 V | 27 C | typical | 0.443 | 0.447 |
| sf_high | sf | 1.32 V | 27 C | typical | 0.377 | 0.380 |
| fs_high | fs | 1.32 V | 27 C | typical | 0.356 | 0.360 |
| ss_hot_bcs | ss | 1.08 V | 125 C | bcs | 0.479 | 0.483 |
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs | 0.488 | 0.501 |
| ff_hot_wcs | ff | 1.32 V | 125 C | wcs | 0.377 | 0.380 |

With mismatch, five fixed seeds each:

| Corner | gap_min_ns | gap_max_ns | sigma |
|---|---|---|---|
| ss_hot | 0.507 to 0.527 | 0.518 to 0.541 | 8 ps |
| ss_cold | 0.528 to 0.548 | 0.539 to 0.555 | 8 ps |
| ff_hot | 0.325 to 0.333 | 0.334 to 0.344 | 3 to 5 ps |

The mismatch libraries of the kit are drawn, so the figures move from seed to seed. The narrowest gap is 0.325 ns (ff_hot) and the widest 0.555 ns (ss_cold). The slow end is now ss_cold rather than ss_hot.

The testbench uses reltol 1e-3. The phases bench uses reltol 1e-2, which put the longer gap 70 ps high at ss_hot in the earlier runs, so its figures are read with that error in mind.

On the whole circuit, the phases bench at ss_hot (one run, build/clk/phases_ss_hot) prints gap_min_ns = 0.519, gap_max_ns = 0.555, enable_margin_ns = 0.853 and line_gap_ns = 0.616, against 0.578 and 0.721 ns before. Its gap after PHI1 is 0.516 to 0.520 ns and its gap after PHI2 0.537 to 0.552 ns, while the block testbench gives 0.523 and 0.526 ns. We have not separated how much of the 26 ps is the coarser solver setting and how much is load that the block testbench lacks.
