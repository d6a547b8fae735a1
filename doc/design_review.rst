Design review
=============

The plan was read against the specification by independent reviewers before design work
started, and again before the sampling core was drawn and when the review cases below came
up. Each row gives the failing case, its severity, the fix and the test or run that covers
it. Where the fix or the run is still open, signoff/pending lists it. Figures are in the
README, each with its run.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - F2 joined z0B with z2B straight. After F1 they hold b and -b, so I and Q were zero
       for every input and channel 1 was dead.
     - serious
     - F2 repeats the F1 swap on the B pairs, and Q is taken swapped at its output
       (pfb_fft).
     - channels bench (rows function_tt, function); tests/test_charge.py runs DC, fs/4
       at 0, 90, 180 and 270 degrees and fs/2 through the charge equations and gets gain
       1 on X0, abs(I + jQ) and X2.
   * - 2
     - Enables registered on the CLK edge that also closes a window could fire a runt
       (R in phi1 of cycle 14) or end a sample on the enable's own flop.
     - serious
     - The sequencer is clocked by phi1 and phi2 themselves. phi1 enables are registered
       on the rising edge of phi2 and phi2 enables on the rising edge of phi1, and the
       drivers AND enable with window.
     - sequencer bench (rows sequencer_bench and sequencer_netlist: RTL and kit-cell
       netlist in Icarus, registering edge of every output); phases bench on the whole
       circuit at every corner (rows clock_gap_min, clock_gap_max, enable_margin,
       line_gap).
   * - 3
     - TEST_SEL was sampled after tap 0's enable had been computed, so tap 0 followed the
       previous select (5.1 % coefficient error).
     - serious
     - TEST_EN and TEST_SEL are latched on the rising edge of phi1 in cycle 15, and
       loaded on the first phi1 after reset.
     - sequencer bench steps TEST_SEL 13, 0, 1 from normal mode and checks that tap 0
       fires only in the select-0 frame; testmode bench (row coefficients).
   * - 4
     - A boost capacitor of five times the line gave 1.23 V at ss_cold (too little
       overdrive) and 1.72 V at ff_hot (above 1.65 V).
     - serious
     - Kicked boost in pfb_boostdrv: the line is pulled to VDD, then lifted by 0.75 VCM
       through a capacitor of three times the line. The kick is self-timed from the
       line itself.
     - boost bench, P1 and P2 on their real lines (rows overdrive at ss_hot and ss_cold,
       driver_vgs, driver_vgd, driver_vds at ff_hot); stress bench over a frame of the
       whole circuit at ff_hot with VCM at 0.43 V (rows thin_oxide, thick_oxide).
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
     - CI time restated. Circuit faults aim at short benches.
     - CI wall time and the CPU time of every run in the README.
   * - 7
     - Each window loses the gap and the gate rise, so 0.1 % settling in 2.2 ns became
       0.4 % at ss_hot.
     - moderate
     - Settle to 0.1 % in 1.75 ns at ss_hot and ss_cold, so tau is at most 0.25 ns.
     - sampler bench prints track_residue_pct; settling bench on the real P2 and F1
       lines (rows settling_bridge and settling_join at ss_hot and ss_cold). The bench
       found the P2 bridge at 0.18 to 0.29 %, which moved P2 to a level
       (doc/notes/half_bridge_settling.md).
   * - 8
     - 0.5 fF of fixed parasitic a sub-group cannot hold for a 1-unit tap in the middle
       of the array; 10 fF would bring the side-lobe to 45.4 dB.
     - moderate
     - Budget 2 fF. The 1-unit sub-groups sit next to their switches, and each
       top-plate route grows with its units.
     - extraction of the drawn pfb_slice0 (per-unit and fixed parts in the README);
       testmode bench (row window_prediction); window bench (rows sidelobe and
       sidelobe_stretch); the extracted 1-unit taps carry 3.33 fF, of which the 1.90 fF
       stub is fixed (doc/notes/branch_wire_estimates.md).
   * - 9
     - At VDDH = 3.63 V the test path's level shifters put 3.63 V across thick oxide
       rated 3.3 V at 27 C.
     - moderate
     - Thick-oxide devices see at most VDDH, the level of the kit's own I/O
       characterization. The mux gate is driven no higher than VDDH.
     - stress bench (row thick_oxide at ff_hot).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - Reset held R but not P1, so the units kept their power-up charge, and a test-mode
       frame straight after reset read tap 0 against 239 units left at those levels
       (3.75/240 at ff_hot).
     - serious
     - P1 is held on with R during reset and falls at the first rising phi2 after
       release (doc/notes/reset_clearing.md).
     - testmode bench: ramped supplies, units of branches 1 to 3 at 0.8 V (P) and 0 V
       (N), TEST_EN high and select 0 at release in the high phase, first VALID frame
       read as tap 0 (row coefficients); channels bench: the same start in normal mode
       with release in the low phase (row first_frame); sequencer bench: reset asserted
       in mid-frame and released in either phase, once in test mode with select 5; logic
       bench (rows logic_bench and logic_reset): reset asserted at four points of every
       cycle of a frame and released in either phase, in test mode for 48 of the 64 cases,
       with a tracker that fails any VALID frame reading a unit that was not cleared.
   * - 11
     - Testmode alone costs 117 to 130 CPU minutes and the whole specification 280 to
       400, which no single-run cap holds.
     - serious
     - Frames are cut to what each figure needs (channels from nine frames to four,
       testmode to its fourteen readings, power to one frame); no simulation runs under
       pytest; the project's longest rows come first. The runs still take about 400 CPU
       minutes, and CI is over its 50 minutes (signoff/pending, ci_budget).
     - README table of the CPU time of every run, from the CI run.
   * - 12
     - A planted fault in a drawn cell's schematic moves nothing, since the extracted
       layout is simulated.
     - serious
     - A fault in pfb_bootstrap or pfb_slice0 patches the gdstk script and rebuilds the
       layout; circuit faults go into cells that stay schematic.
     - planted faults in signoff/iwaku.toml and signoff/iwaku_sampler.toml: a gap
       capacitor's length in pfb_clkgen (row clock_gap_min), the I pair of F2 wired
       straight in pfb_fft (row model_agreement), a TopVia1 pad in layout/slice0.py (DRC),
       and the test latch loaded a cycle early in the RTL (row logic_bench).
   * - 13
     - The SFDR row with seeds ran them at the typical corner only.
     - moderate
     - The row lists all four corners.
     - sampling configuration, row sfdr, five seeds at every corner on the extracted
       bootstrap and slice.
   * - 14
     - A crossed corner added to the main configuration would bind every locked row
       there, some 50 to 75 CPU minutes a corner.
     - moderate
     - Crossed corners live in a configuration of their own with block benches only.
     - signoff/iwaku_crossed.toml, run by `make crossed`; results in
       doc/crossed_corners.md.

Review cases
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The channels bench had one fs/4 phase. With the tone peak on the even taps, Q = 0
       for any fs/4 tone, so a dead, missing or sign-swapped Q output passed every row.
     - serious
     - The bench adds an fs/4 tone 90 degrees later. Each fs/4 gain is the projection
       of I + jQ on the expected phasor (real sampling instant included), so a dead,
       swapped or inverted I or Q gives a low or negative gain.
     - channels bench (gain_1i_db, gain_1q_db, ch1_gain_db); tests/test_channels.py
       checks dead, swapped and inverted outputs.
   * - C2
     - Isolation was taken from each tone less its inverse, which cancels every
       even-order product, and the second harmonic of an fs/4 tone lands on DC and fs/2.
     - moderate
     - Each tone frame is taken against one zero-input frame, and the worst leak over
       tone phase is the root sum of squares of the two quadrature tones' leaks.
     - channels bench (row isolation); tests/test_channels.py.
   * - C3
     - Blocks were shown only at the four locked corners; the ranges also allow slow
       devices at the high supply, fast devices at the low supply and hot, passives
       against transistors, and sf and fs.
     - moderate
     - The block benches and the project's own rows run at those crossings too.
     - signoff/iwaku_crossed.toml (`make crossed`), table in doc/crossed_corners.md.
   * - C4
     - The test-mode window leaned (early taps high, late taps low, predicted side-lobe
       49.9 to 52.6 dB). Each reading held about -3.9 % of the one before it, because
       the test buffer's follower pumped its gate-source charge onto the floating output
       while its 5 pF output settled.
     - moderate
     - A small input follower in each side of pfb_testbuf carries the output follower's
       gate, so the selected output sees the same charge at every opening of O
       (doc/notes/testbuf_kickback.md).
     - testmode bench (rows coefficients, window_prediction); testmux bench for the new
       stage's oxide stress.
   * - C5
     - The window leaned by branch at every corner (branch 0 about -0.16 unit, branch 3
       +0.15). The schematic slices lumped the whole top-plate wire estimate to ground,
       while branch 0's extraction puts part of it to the input line and the half bus,
       which hold no sample.
     - moderate
     - pfb_slice13 and pfb_slice2 split their estimates as branch 0's extraction does
       (doc/notes/branch_wire_estimates.md).
     - window bench (the model on the simulated netlists, rows sidelobe and
       sidelobe_stretch); testmode bench (row window_prediction).

Floorplan review
----------------

The floorplan of the sampling core (doc/floorplan.md) was reviewed before drawing, with
the kit's cmim geometry, its DRC deck and Magic's extraction values, and no simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - Neighbouring top plates of different groups at a 5.23 um pitch sit 1.45 um apart,
       below the 1.64 um TopMetal1 space, and a row of alternating groups cannot be
       strapped on one layer.
     - serious
     - One sub-group a row, its plates joined by one TopMetal1 strip, a VSS TopMetal1
       line between rows; tap 4 on rows 0, 3, 4, 7, 9 so both 29-unit groups share one
       centroid; each row fed by its own switch fingers.
     - DRC and LVS of pfb_slice0 in the sampling configuration.
   * - F2
     - A strap per unit far above the schematic's 0.04 fF, and unequal between
       sub-groups, gave taps 4 and 8 about 31.5 units (33.8 dB side-lobe).
     - serious
     - The route per unit is the same by construction in every sub-group, and the
       schematics of slices 1 to 3 carry the extracted figure.
     - extraction of pfb_slice0, route per unit of each sub-group (README); testmode
       bench (row window_prediction).
   * - F3
     - Tap 4 and tap 8 couple 15 to 33 fF, which adds 0.6 to 1.3 units to tap 8.
     - serious
     - A VSS TopMetal1 line between every two shapes of different sub-groups.
     - extracted tap-4 to tap-8 coupling (README).
   * - F4
     - The dummy ring between the grid and the spine makes every route cross it: more
       than 2 fF fixed on every sub-group.
     - moderate
     - The ring is open on the spine side, and the 1-unit taps sit at the ends of the
       column next to the spine.
     - extracted fixed part of each sub-group (README).
   * - F5
     - The gate line was counted twice (bootstrap and pfb_top) and, once drawn, the route
       between the cells was in neither.
     - moderate
     - The drawn cells carry their own wiring; pfb_top and the sampler bench carry 20 fF
       a line for the route between the cells.
     - sampler bench on the extracted cells (row sfdr in both configurations).
   * - F6
     - The bootstrap's rule kept the bottom plate short, but the node that divides the
       boost is BOOT_TOP.
     - minor
     - PASS and CHARGE share one n-well on BOOT_TOP at the edge of the capacitor.
     - extraction of pfb_bootstrap (BOOT_TOP 4.1 fF to VSS); sampler bench.
   * - F7
     - Tap 8 as the point image of tap 4 cannot share its centroid exactly with 29 units.
     - minor
     - Row order chosen for equal coordinate sums.
     - layout script prints the coordinate sums; both groups have column sum 70 and row
       sum 131.

Third review: the built design
------------------------------

Once the whole specification stood, with pfb_bootstrap and pfb_slice0 drawn and the rest
schematic, the built design was read against the specification and the plan: the cells,
the benches, the extraction and the GDS, with small runs of their own. The row numbers
follow the plan's review. Rows whose fix is not built yet are open items in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 15
     - The kicked P1 line drooped over its 15 ns hold: the pull-up's gate sat at VDD
       while the line sat a kick above it, so its channel conducted (37.8 uA at ss,
       125 C). At VCM 0.43 V P1 left 0.1315 V of overdrive at ss_hot. The overdrive
       rows ran at VCM 0.40 V only.
     - serious
     - The pull-up keeps its well on VDD and its gate follows the line while the line is
       kicked: a transmission gate cuts XLU's gate (PG) from its driver at the kick and a PMOS ties PG to the line, with the transmission gate's own PMOS gate following the line too. The pull-down waits until the kick switch is off (pfb_boostdrv, doc/notes/pullup_gate_follows_line.md, doc/notes/kick_release_order.md).
     - boost and rocheck benches at VCM 0.40 and 0.43 V at ss_hot and ss_cold (rows
       overdrive, overdrive_vcm_high, small_lines_overdrive,
       small_lines_overdrive_vcm_high), with the current out of P1 over its hold and the
       VDD current with every line low at ff_hot printed; stress bench at ff_hot with VCM
       at 0.43 V (row thin_oxide).
   * - 16
     - The noise bench read each opening across two single row nodes, and the charge
       model added an opening's noise with the same sign on both sides.
     - serious
     - Not built yet: each opening read between the capacitance-weighted averages of
       its two sides, +q on one and -q on the other.
     - open (signoff/pending, review_16_noise_nodes).
   * - 17
     - A held top plate kept following its own input through its off sampling switch
       and the wiring beside it (3.14 fF a side on branch 0, 1.0 and 0.7 fF from the
       half buses), a 14th tap at the opening of O that X0 adds up.
     - serious
     - A cross-coupled off finger from the other input beside every sampling switch, in
       pfb_slice0 (drawn) and in the schematic slices, and VSS between the bus jogs and
       the VIN jogs. The schematic slices carry branch 0's new extraction, coupling to both inputs included (doc/notes/slice0_input_coupling.md).
     - window bench prints the coupling left on every held node from the simulated
       netlists (row input_coupling, 0.1 unit over the four branches); channels bench
       (row sidelobe_transistors). The model's term for what is left is open with
       row 21.
   * - 18
     - Taps 0 and 12 carried 3.44 fF of fixed parasitic on 25 fF against 1.87 fF for a
       unit of taps 4 and 8, 5.8 % too much weight.
     - moderate
     - The MIMs of taps 0 and 12 are trimmed to 3.875 um, and those of the 5- and 4-unit rows of the schematic slices to 4.025 and 4.015 um, so every unit with its share of wiring weighs the same (doc/notes/slice0_end_taps.md, doc/notes/branch_junctions.md).
     - testmode bench (row end_taps, taps 0 and 12 within 1 % of one unit); extracted
       wiring a node over its units (doc/floorplan.md).
   * - 19
     - The P half of pfb_slice0 reached VSS only through the substrate, which LVS merges.
     - serious
     - Both halves' VSS meet in metal inside the cell, through Metal3 bridges across the centre (doc/notes/slice0_vss_substrate.md).
     - the layout script's own check that every VSS shape is one metal net, which fails
       the build; its tests in tests/.
   * - 20
     - The schematic slices of branches 1 to 3 carried no P1 wire while branch 0's P1
       route extracts to 125.5 fF, so P1's kick share was 0.66 of VCM, not 0.75.
     - moderate
     - The schematic slices carry branch 0's extracted P1, P2 and gate-line wiring, and
       each boost capacitor is sized to its line on the three-times rule with the
       switches' on-state gate capacitance and every junction, and the boost and rocheck benches load each line with the slices themselves (doc/notes/boost_capacitor_sizes.md).
     - boost and rocheck benches on those lines (rows as for row 15).
   * - 21
     - The window bench, which makes the locked side-lobe rows, left every switch term
       at zero and every held share at one.
     - serious
     - Not built yet: the window bench runs the whole model, with the coupling of row 17.
     - open (signoff/pending, review_21_window_model).
   * - 22
     - No bench measured the window beyond its first null on the transistors.
     - serious
     - The channels bench reads channel 0 at the two lobes that the model gives highest,
       each at two phases 90 degrees apart, against a zero-input frame in steady state.
       Holding the model to it is not built yet.
     - channels bench (row sidelobe_transistors, at least 55 dB at every corner); the
       model against it is open (signoff/pending, review_22_model_against_transistors).
   * - 23
     - The model's whole-circuit frame is an fs/4 tone with Q near zero, so a fault on
       the Q pair moves nothing.
     - moderate
     - Not built yet: the tone sits at 45 degrees.
     - open (signoff/pending, review_23_model_frame_phase).
   * - 24
     - No whole-circuit figure was shown converged at a tighter tolerance.
     - moderate
     - Not built yet: convergence runs of the channels, testmode and model benches.
     - open (signoff/pending, review_24_convergence).
   * - 25
     - Nine post scripts computed the figures of 28 rows with functions of their own and
       no test.
     - serious
     - Not built yet for those scripts. The measurements added with rows 17, 18 and 22
       live in the package with known-answer tests (tests/test_channels.py,
       tests/test_tester.py, tests/test_model.py).
     - open (signoff/pending, review_25_measurement_tests).
   * - 26
     - No test holds a part whose taps are all within 3 % and whose side-lobe is ruined.
     - moderate
     - Not built yet.
     - open (signoff/pending, review_26_tester_sidelobe_case).
   * - 27
     - CI took 79 minutes and 525 CPU minutes on 8 cores.
     - serious
     - Not built yet: the levers of the plan's Simulation cost section.
     - open (signoff/pending, ci_budget).
   * - 28
     - The crossed-corner configuration sits in signoff/ although CI does not run it,
       and its results predate the current wire estimates.
     - moderate
     - It stays in signoff/, where the project keeps its configurations, and its first
       lines say that CI does not run it. It now runs the shortest bench of every block,
       and doc/crossed_corners.md gives the run of the tree it describes.
     - `make crossed` (signoff/iwaku_crossed.toml), outside CI; doc/crossed_corners.md.
   * - 29
     - Isolation subtracted the first frame after power-up, whose 0.23 to 0.28 mV came
       from frame 1's stimulus ramping up during frame 0's opening of O.
     - minor
     - Each tone is taken against a zero-input frame in steady state, and every stimulus
       edge falls in phi2 of cycle 15, clear of O, of R's release and of every tracking
       window.
     - channels bench (rows isolation, first_frame); its post checks the stimulus at
       every tap's sampling and at the opening of O.
   * - 30
     - The thick-oxide rows allowed 3.635 V while the plan holds thick oxide to VDDH
       (3.63 V at ff_hot); 3.6344 V was measured.
     - moderate
     - The rows hold VDDH. The test-mux level shifters pull up through a PMOS mirror that draws current only while selected, every thick-oxide device sits under a cascode, the enable edge is ordered so that no rail-held node is kicked outwards, and the test buffer parks its off-state nodes together at VDDH (doc/notes/testmux_thick_oxide_vddh.md).
     - stress bench (row thick_oxide) and testmux bench (row testmux_thick_oxide) at
       ff_hot.
   * - 31
     - The output switches' junctions sat on halves 0A, 0B, 1B and 2A only, which
       weighted the branches unequally (ideal 59.65 dB down to 56.7 dB).
     - moderate
     - Dummy output junctions on halves 1A, 2B, 3A and 3B, and stages 1 and 2 put one
       drain and one source on every half, since an even finger count gives the drain
       less junction (pfb_fft).
     - testmode bench (rows coefficients, window_prediction); window bench.
   * - 32
     - The datasheet and README gave the noise bench's figures as the circuit's noise,
       though that bench overstates it (row 16).
     - moderate
     - Both call them upper bounds and name review_16_noise_nodes.
     - open with row 16 (signoff/pending); no test reads document wording.

Crossed-corner run
------------------

The shortest bench of each block was run at the crossings that the specification's ranges
allow (doc/crossed_corners.md). These rows are the two cells that failed there.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 33
     - At 1.32 V and -40 C the kicked lines put 1.6785 V on a line-driver device, over
       the 1.65 V thin-oxide limit. The locked corners pair the high supply with 125 C
       only, where the same device saw 1.622 V.
     - serious
     - The kick stage's foot takes a copy of ON that falls 20 ps after it, which cuts
       KGB's undershoot from 27 to 8 mV. The boost capacitors of P2, R, F1, F2, O and RO are trimmed to about
       0.66 VCM at tt, midway between the overdrive and stress rows
       (doc/notes/kick_level_crossed_corners.md).
     - boost and rocheck benches at the crossed corners (rows driver_*_crossed,
       small_lines_*_crossed, overdrive_*_crossed) and at the locked corners (rows as
       for row 15).
   * - 34
     - The test buffer's REF sat 16 uV above VDDH once the buffer was off, so XPO saw
       3.630001 V at fast devices, 3.63 V VDDH and -40 C.
     - minor
     - XPO is 8 um, so the current that the creeping cascode midpoints push into REF
       leaves it 0.6 uV above VDDH (doc/notes/testbuf_ref_park.md). The residue is
       smaller but still there.
     - testmux bench at ff_hot (row testmux_thick_oxide) and at the crossed corners
       (row testmux_thick_oxide_crossed).
