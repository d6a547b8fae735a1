Design review
=============

The plan was reviewed against the specification before design work started, and a second
review of the plan added case 10. Each row gives the failing case, its severity, the fix
and the test or run that covers it. Status is as of the last CI run recorded in the
README.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 1
     - F2 joined z0B with z2B straight. After F1 they hold b and -b, so I and Q were zero
       for every input and channel 1 was dead.
     - serious
     - F2 repeats the F1 swap on the B pairs, and Q is taken swapped at its output
       (pfb_fft).
     - channels bench (ch1_gain_db, row function_tt); tests/test_charge.py runs DC,
       fs/4 at 0, 90, 180 and 270 degrees and fs/2 through the charge equations and
       gets gain 1 on X0, abs(I + jQ) and X2. Both run in CI.
   * - 2
     - Enables registered on the CLK edge that also closes a window could fire a runt
       (R in phi1 of cycle 14) or end a sample on the enable's own flop.
     - serious
     - The sequencer is clocked by phi1 and phi2 themselves. phi1 enables are registered
       on the rising edge of phi2 and phi2 enables on the rising edge of phi1, and the
       drivers AND enable with window.
     - tests/test_sequencer.py checks the registering edge of every output in Icarus;
       benches/phases.sp (clock generator, kit-cell sequencer, drivers on their loads)
       prints the gap and the smallest enable margin, run at every corner by
       tests/test_phases.py.
   * - 3
     - TEST_SEL was sampled after tap 0's enable had been computed, so tap 0 followed the
       previous select (5.1 % coefficient error).
     - serious
     - TEST_EN and TEST_SEL are latched on the rising edge of phi1 in cycle 15, and
       loaded on every phi1 while RST_N is low.
     - tests/test_sequencer.py steps TEST_SEL 13, 0, 1 from normal mode and checks that
       tap 0 fires only in the select-0 frame; testmode bench (row coefficients).
   * - 4
     - A boost capacitor of five times the line gave 1.23 V at ss_cold (too little
       overdrive) and 1.72 V at ff_hot (above 1.65 V).
     - serious
     - Kicked boost in pfb_boostdrv: the line is pulled to VDD, then lifted by 0.75 VCM
       through a capacitor of three times the line. The kick is self-timed from the
       line itself.
     - benches/boost.sp, pfb_boostdrv on its real line at ss_cold and ff_hot, prints
       the gate level and overdrive; benches/stress.sp prints the largest device
       voltages over a frame at ff_hot. Both are run by tests/test_boost.py.
   * - 5
     - Counting the O opening onto 200 fF, channel 1 noise was 335 uV, above 300 uV.
     - serious
     - O is the ADC's own sampling and is left out of the row, as the specification
       says. The datasheet gives the figure with O too.
     - noise bench at ss_hot and ff_hot (noise_uvrms, and noise_with_o_uvrms).
   * - 6
     - CI was planned at 20 minutes, but the planted faults, the testmode bench and
       the drawn blocks put it at 34 to 51 minutes.
     - serious
     - CI time restated. Circuit faults aim at the sampler, noise or model rows.
     - wall times of the whole-circuit benches and of CI in the README.
   * - 7
     - Each window loses the gap and the gate rise, so 0.1 % settling in 2.2 ns became
       0.4 % at ss_hot.
     - moderate
     - Settle to 0.1 % in 1.75 ns at ss_hot and ss_cold, so tau is at most 0.25 ns.
     - sampler bench prints track_residue_pct at every corner. The F1 join residue
       bench is not built yet (pending).
   * - 8
     - 0.5 fF of fixed parasitic a sub-group cannot hold for a 1-unit tap in the middle
       of the array; 10 fF would bring the side-lobe to 45.4 dB.
     - moderate
     - Budget 2 fF. The 1-unit and 4-unit sub-groups sit next to their switches, and
       each top-plate route grows with its units.
     - window bench with the extracted slice (not built yet, pending).
   * - 9
     - At VDDH = 3.63 V the test path's level shifters put 3.63 V across thick oxide
       rated 3.3 V at 27 C.
     - moderate
     - Thick-oxide devices see at most VDDH, the level of the kit's own I/O
       characterization. The mux gate is driven no higher than VDDH.
     - benches/stress.sp prints the largest thick-oxide voltage at ff_hot.
   * - 10
     - The channels bench had one fs/4 phase. With the tone peak on the even taps,
       Q = 0 for any fs/4 tone, so a dead, missing or sign-swapped Q output passed
       every row.
     - serious
     - The bench adds an fs/4 pair 90 degrees later. Each fs/4 gain is the projection
       of I + jQ on the expected phasor (real sampling instant included), so a dead,
       swapped or inverted I or Q gives a low or negative gain, and the worst of the
       two phases is taken for gain and isolation.
     - channels bench (gain_1i_db, gain_1q_db, ch1_gain_db);
       tests/test_channels.py checks dead, swapped and inverted outputs.
