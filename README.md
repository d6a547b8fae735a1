# Iwaku

Iwaku is a passive charge-domain polyphase-FFT filter bank on IHP SG13G2 for the IF path of an automotive FMCW radar receiver. It samples a differential IF input at 200 MS/s and, once every 16 clocks, delivers four differential outputs: DC (channel 0), fs/4 as I and Q (channel 1) and fs/2 (channel 2). A 13-tap window (a 10-tap Chebyshev window quantized to integers and convolved with a 4-tap rectangle) is sampled onto 25 fF cap_cmim units by bootstrapped switches, summed by charge sharing into four branches, and transformed by a passive radix-2 four-point FFT whose additions are charge sharing and whose negations are line swaps. The core draws no static current. The design follows the polyphase-FFT filter bank paper ("A 1GHz Signal Bandwidth 4-Channel-I/Q Polyphase-FFT Filter Bank", Sec. II and III) with one bank instead of interleaved ones.

```
            VINP/VINN (200 MS/s, 0.8 Vpp diff)
                 |
   CLK --> pfb_clkgen --phi1/phi2--> pfb_sequencer (RTL) --enables--+
                 |                                                    |
                 v                                                    v
     26 x pfb_bootstrap (tap n, P/N) ---GPn/GNn--->  +------------------------------+
     (drawn)                                         | pfb_slice0  taps 0 4 8 12    |
     7 x pfb_boostdrv (R P1 RO P2 F1 F2 O)           |   (drawn)                    |
        kicked lines ---------------------------->   | pfb_slice13 taps 1 5 9       |
                                                     | pfb_slice2  taps 2 6 10      |
                                                     | pfb_slice13 taps 11 7 3      |
                                                     +--------------+---------------+
                                                                    | 8 half buses a side
                                                               pfb_fft (F1, F2, O, RO, R)
                                                                    |
                                   OUT0 (DC), OUT1I, OUT1Q (fs/4), OUT2 (fs/2), VALID
                                                                    |
                                        pfb_testmux (hv) --> pfb_testbuf (hv PMOS SF) --> TOUT
```

## Results

Figures from the clean-clone run of commit 42c2ab7 (`bash .ci/run` with an empty HOME on 8 cores, called "CI run" below). It ended SIGNOFF OPEN on the main configuration, with the two project's own rows below that signoff/pending lists as open, and SIGNOFF PASS on the sampling configuration. Every row of the specification is met. The whole-circuit benches simulate pfb_bootstrap and pfb_slice0 from their extracted layouts and every other block as a schematic with estimated wire loads; the sampling configuration simulates the two drawn cells alone, extracted; the window and model rows come from the Python model on those same netlists. doc/datasheet.md gives every row at every corner, generated from the same run.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| sidelobe: model with mismatch, worst of 16 seeds (dB) | 38 (stretch 45) | 54.74 | 54.91 | 54.91 | 54.53 | met |
| function_tt, function: smallest centre gain (dB) | -3 to 0 | -1.984 | -1.943 | -1.938 | -2.074 | met |
| gain_match: spread of the four centre gains (dB) | 0.5 | 0.018 | 0.032 | 0.028 | 0.018 | met |
| isolation: channel-1 tone, other channels lower by (dB) | 30 | 62.2 | 62.0 | 62.3 | 61.7 | met |
| sfdr, sampling configuration (extracted), worst of 5 seeds (dB) | 62 | 84.37 | 79.63 | 77.93 | 88.89 | met |
| sfdr, whole-circuit configuration, nominal (dB) | 62 | 91.7 | 89.5 | 82.8 | 88.5 | met |
| sfdr_250mhz (stretch, whole-circuit configuration) (dB) | 62 | 89.8 | 84.6 | 80.9 | 88.0 | met |
| noise: worst channel, without O (uVrms) | 300 | | 256 | | 282 | met |
| coefficients: test mode, share of 40/240 (%) | 3 | 0.12 | 0.17 | 0.18 | 0.12 | met |
| power: test buffer off (mW) | 4 | 1.90 | | | | met |
| model_agreement: channel-1 centre gain, model against transistors (dB) | 0.5 | 0.039 | 0.032 | 0.034 | 0.042 | met |
| logic_bench, logic_reset: failures, unknown outputs | 0 | 0, 0 | | | | met |
| flow_violations, flow_setup, flow_hold (slow and fast corners in one run) | 0, 0 ns, 0 ns | 0, 0.554 ns, 0.109 ns | | | | met |
| sidelobe_transistors (project's own): channel 0 at the two highest predicted lobes (dB) | 55 | 55.34 | 54.84 | 54.89 | 55.47 | open, not converged |
| end_taps (project's own): taps 0 and 12 in test mode against one unit (%) | 1 | 1.73 | 1.24 | 1.15 | 2.60 | open |
| input_coupling (project's own): differential coupling left on the held nodes (units) | 0.1 | 0.0006 | | | | met |
| window_prediction (project's own): predicted side-lobe from test mode (dB) | 55 | 56.4 | 55.9 | 55.9 | 56.2 | met |
| first_frame (project's own): first VALID frame, zero input (mV) | 2 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | met |

The centre gains at tt are -1.966 dB (DC), -1.973 dB (I), -1.973 dB (Q) and -1.984 dB (fs/2). With the O opening counted, the noise is 455 uVrms at ss_hot and 504 uVrms at ff_hot, an upper bound on the figure the ADC sees. Noise is an estimate from .noise on each phase's network, propagated through the charge equations, since ngspice has no periodic noise analysis. Its bench still reads each opening between two single nodes, which the design review found to overstate it (signoff/pending). The flow's slacks at 250 MHz are printed and not judged. Each of the four planted faults (tests/faults/) was caught in the CI run.

The side-lobe on the transistors is read at reltol 1e-2, and short decks at 1e-3 move the same lobe by 0.5 dB at tt and 3.4 dB at ss_cold, so those figures carry no digit that is settled (doc/notes/sidelobe_transistors.md). Tap 12 reads high in test mode while tap 0 is within 1.0 %, and the cause is not found yet (doc/notes/slice0_end_taps.md).

The project's own rows (CI run, every one met but the two above): clock gap 0.331 to 0.558 ns on the clock generator's bench and 0.325 to 0.562 ns over five seeds at ss_hot, ss_cold and ff_hot (window 0.3 to 0.6 ns); enable margin at least 0.429 ns and line gap at least 0.019 ns on the whole circuit (doc/notes/kick_release_order.md); P2 bridge residue at most 0.014 % and F1 join residue at most 0.008 % at the slow corners (0.1 %); kicked overdrive at least 0.173 V (P1 after its hold, P2) and 0.181 V (RO, O, F1) at the slow corners with VCM at 0.40 V, and 0.173 V and 0.167 V with VCM at 0.43 V (0.15 V); drivers at most 1.600 V and the RO, O and F1 drivers 1.582 V at ff_hot with VCM at 0.43 V (1.65 V); thin oxide at most 1.609 V over a frame of the whole circuit at ff_hot with VCM at 0.43 V (1.65 V); thick oxide at most 3.629978 V on the whole circuit and 3.629959 V on the test mux's bench (VDDH, 3.63 V); the test mux's gates within 1 mV of VDDH and no missed flip; the sequencer's older testbench with no failure on the RTL and on the kit-cell netlist, and through d_cosim.

## Blocks

| Cell | What it does |
|---|---|
| pfb_clkgen | two-phase non-overlapping clock: PHI1 while CLK is high, PHI2 while CLK is low |
| pfb_sequencer | frame counter, phase enables and test-select latch (RTL, rtl/pfb_sequencer.sv) |
| pfb_bootstrap | bootstrapped gate of one tap's sampling switches, one a tap and side (drawn) |
| pfb_boostdrv | kicked line driver: LINE goes to VDD while EN and WIN are high, then KICK lifts it through a boost capacitor placed in pfb_top (three times the counted line for P1, a kick of about 0.66 VCM at tt for the others) |
| pfb_slice0 | branch 0, taps 0, 4, 8 and 12 (1, 29, 29 and 1 units), both sides, with a cross-coupled off finger beside every sampling finger (drawn) |
| pfb_slice13 | branch 1, taps 1, 5 and 9 (4, 37 and 19 units); branch 3 is the same cell reversed in time (taps 11, 7 and 3) with its halves swapped |
| pfb_slice2 | branch 2, taps 2, 6 and 10 (10, 40 and 10 units) |
| pfb_fft | radix-2 four-point charge-sharing FFT on the half buses ZmHS (branch m, half H, side S), with the bus resets, the output switches and dummy junctions that give every half bus the same load |
| pfb_testmux | test-path channel select, thick-oxide pass gates on VDDH |
| pfb_testbuf | thick-oxide PMOS source followers on VDDH onto TOUT, biased from an rppd reference, off unless ENH is high, with its outputs parked at VDDH when off |
| pfb_top | the filter bank; the deck supplies pfb_sequencer as kit cells or as event-driven gates |

## Drawn cells

| Cell | Size | Area | Extracted wiring | DRC | LVS |
|---|---|---|---|---|---|
| pfb_bootstrap | 28.2 um x 43.7 um | 1,233 um2 | 91.9 fF | clean | match (netgen: 33 devices after merging) |
| pfb_slice0 | 125.7 um x 127.7 um | 16,053 um2 | 1,036.7 fF | clean | match (netgen: 123 devices after merging) |

(Areas and wiring from the sampling configuration in the CI run; DRC is the kit's KLayout deck, LVS is Magic and netgen, both through signoff.) A row of branch 0 carries 1.476 fF a unit and 2.32 fF a row to ground and the lines, each unit with its share weighs 26.86 to 26.95 fF, the half buses carry 28.0 and 27.1 fF, P1 81.9 fF and each input 237.5 fF (doc/floorplan.md). The layout build writes a GDS only once every VSS shape of the cell is one metal net. The layouts are drawn in doc/plots/layout_pfb_bootstrap.png and doc/plots/layout_pfb_slice0.png.

## Changes from the plan

- P1 is held on with R while RST_N is low, so reset clears every unit to VCM and the first frame that VALID marks is right (doc/notes/reset_clearing.md). RST_N must stay low for at least one clock cycle.
- P2 is a level from the rising phi2 of cycle 12 to that of cycle 13, and its driver's window input is tied high. In the phi2 window of cycle 13 alone the bridge left 0.18 to 0.29 % of a step at the slow corners (doc/notes/half_bridge_settling.md). ro_en and p2_en are now one register, so synthesis adds an output buffer.
- Branch 0 is drawn with one sub-group a row and every row its own node with its own switch fingers (doc/notes/slice0_row_nodes.md). Beside every sampling finger sits an off finger of the same width from the other input, with its gate on VSS, so a held top plate follows both inputs alike, and VSS shields run between the bus jogs and the input jogs. The differential coupling left on the held nodes is 0.0006 unit over the four branches (doc/notes/slice0_input_coupling.md). The MIMs of the one-unit taps 0 and 12 are trimmed to 3.875 um (doc/notes/slice0_end_taps.md), and both halves' VSS meet in metal, which the layout build checks (doc/notes/slice0_vss_substrate.md).
- Branches 1 to 3 stay schematic, written as branch 0 is drawn: a finger a row of up to six units with branch 0's junction areas and its extracted device model, the off fingers, branch 0's extracted wiring, and the MIMs of 5- and 4-unit rows trimmed to 4.025 and 4.015 um so that every unit with its share of the row stub weighs the same. As multi-finger devices with the kit's pre-layout overlaps they weighed a unit 0.7 % more than branch 0 (doc/notes/branch_junctions.md, doc/notes/branch_wire_estimates.md).
- Every half bus carries the same junctions: dummy output junctions on the four halves without an output switch, and stages 1 and 2 put one drain and one source on every half (doc/notes/bus_junction_balance.md).
- The clock generator's gap is an rppd and gate-capacitance RC, and its PHI2 buffer is scaled to the lighter PHI2 load (doc/notes/clkgen_gap_loads.md).
- The kicked line drivers keep their pull-up's well on VDD, and its gate follows the line while the line is kicked, which stopped P1 drooping over its 15 ns hold (doc/notes/pullup_gate_follows_line.md, doc/notes/kick_release_order.md). The boost capacitors are sized to lines that carry branch 0's extracted wiring, counted by the boost and rocheck benches, which load each line as the whole circuit does (doc/notes/boost_capacitor_sizes.md). Every overdrive row also runs with VCM at 0.43 V.
- The kicked lines other than P1 lift by about 0.66 VCM at tt, not the plan's 0.75 VCM. At 1.32 V and -40 C, a crossing that the locked corners leave out, the lines trimmed to a kick of 0.74 VCM at tt put 1.6785 V on a driver device. The capacitors now sit midway between the overdrive and thin-oxide rows, and the kick stage's foot takes a copy of ON that falls 20 ps after it, which cuts a 27 mV undershoot under the kicked line to 8 mV (doc/notes/kick_level_crossed_corners.md). The test buffer's off-state park of REF is 8 um wide, so that REF no longer sits 16 uV above VDDH (doc/notes/testbuf_ref_park.md).
- The test-mux level shifters pull up through a PMOS mirror, every thick-oxide device sits under a cascode, and the test buffer parks its off-state nodes at VDDH together, so no thick-oxide device sees more than VDDH (doc/notes/testmux_thick_oxide_vddh.md).
- The whole-circuit decks run the drawn bootstrap generator from Magic's extraction with its parallel fingers merged (doc/notes/bootstrap_fingers.md); the sampling configuration judges Magic's own netlist.
- The sampling switches are 0.5 um a unit, and the whole-circuit decks run the sequencer as its synthesized kit-cell netlist, as before (doc/notes/sampling_switch_width.md, doc/notes/cosim_time_reversal.md).
- The test buffer has a small input follower ahead of each output follower, so the output follower's gate-source charge no longer reaches the selected output while its 5 pF settles. Each test-mode reading held -3.9 % of the previous one, which leaned the window (doc/notes/testbuf_kickback.md). TOUT sits at about 2.6 V at tt, one more VSG above the output than the plan's 1.4 V, and at VDDH while the test path is off. The reset switches are twice as wide, so that the one phi1 window of cycle 15 clears the units at the slow corners too (doc/notes/unit_clearing_residue.md).

## Logic and transistors

The sequencer is RTL (rtl/pfb_sequencer.sv), synthesized to the kit's standard cells for the whole-circuit decks. The logic bench (benches/tb_logic.sv, run by benches/logic.py in Icarus) checks the RTL and the kit-cell netlist against a reference model of the phase table written in the testbench, through normal frames, every test select, TEST_EN and TEST_SEL changed in every cycle of a frame, and reset asserted at four points of every cycle and released in either phase, in test mode too. It counts unknown outputs after reset, and a tracker fails any VALID frame that reads a unit not cleared since power-up or since its last reading. The older sequencer bench (benches/tb_pfb_sequencer.sv) and a d_cosim check stay as the project's own rows. flow/run_flow.py takes the RTL through the kit's stock OpenROAD flow with phi1 and phi2 as 200 MHz clocks, a 5 % derate and the slow and fast corners in one run. The flow's own `make lvs` fails as installed, so the script checks the router's DRC count against its report, antenna violations after routing, the kit's KLayout DRC deck on the final GDS (density rules off, since a bare block has no fill) and, with eqy, that the routed netlist is equivalent to the synthesized one. It re-times the final design at 250 MHz too. The testmode deck, the longest run, simulates the same kit-cell netlist as ngspice's event-driven gates, with kit buffers on its outputs and kit inverters as its clock-pin loads (flow/netlist_to_events.py, doc/notes/sequencer_events_view.md); every other whole-circuit deck runs the transistors of the kit cells. The test-mux select decode, the level shifters and the line drivers' enable gates stay hand-drawn transistors, because they sit inside analog cells on their own supplies and edges (the decode drives the 3.3 V shifters through an overlap stage, the drivers AND the enable with the clock window).

## Run times

The CI run took 2,409 s (40.2 minutes) with an empty HOME on 8 cores, against the 40 minutes that CI aims at (signoff/pending lists it). The main configuration's checks took 2,131 s of simulation and 260 s for the planted faults. The sampling configuration ran beside it on four slots, and its checks took 1,288 s. CPU minutes come from benches/cpu_monitor.py, which reads every ngspice process's CPU time every 2 s. The planted faults' reruns are not in the table. The window bench takes about a second a seed. The logic bench and the flow run outside ngspice (about 0.1 and 1.0 minutes of wall time).

| Configuration | Bench | tt | ss_hot | ss_cold | ff_hot | Other runs | CPU minutes |
|---|---|---|---|---|---|---|---|
| iwaku | boost |  | 0.7 | 0.7 |  | 3 more runs (VCM 0.43 V), 2.1 | 3.5 |
| iwaku | channels | 19.2 | 16.4 | 18.2 | 17.9 |  | 71.7 |
| iwaku | clkgen | 0.3 | 0.3 | 0.3 | 0.3 | 15 more runs, 4.4 | 5.6 |
| iwaku | model | 2.1 | 1.9 | 2.1 | 2.1 |  | 8.2 |
| iwaku | noise |  | 0.1 |  | 0.1 |  | 0.2 |
| iwaku | phases | 2.5 | 2.1 | 2.3 | 2.2 |  | 9.1 |
| iwaku | power | 4.2 |  |  |  |  | 4.2 |
| iwaku | rocheck |  | 0.2 | 0.2 |  | 3 more runs (VCM 0.43 V), 0.6 | 1.0 |
| iwaku | sampler | 2.3 | 2.2 | 2.2 | 2.1 | 4 more runs (250 MHz), 7.2 | 16.0 |
| iwaku | sequencer_cosim | 0.3 |  |  |  |  | 0.3 |
| iwaku | settling |  | 0.5 | 0.5 |  |  | 1.0 |
| iwaku | stress |  |  |  |  | 1 run (ff_hot, VCM 0.43 V), 10.4 | 10.4 |
| iwaku | testmode | 12.9 | 12.5 | 13.9 | 13.4 |  | 52.7 |
| iwaku | testmux | 0.4 | 0.4 | 0.4 | 0.4 |  | 1.6 |
| iwaku_sampler | sampler |  |  |  |  | 20 runs (5 seeds at each corner), 53.9 | 53.9 |
| all | | | | | | | 240 |

The runs add up to 240 CPU minutes, 30 minutes of all 8 cores before any build. The host of this run was faster than that of the run of 2456b3d (405 CPU minutes): it ran the sampling configuration, whose cells and bench did not change between the two runs, in 54 CPU minutes against 97. Under the full load a channels run took 23 to 26 minutes of wall time and a testmode run 18 to 19. The testmode deck runs the sequencer as event-driven gates (doc/notes/sequencer_events_view.md); the channels deck keeps the kit cells. The whole circuit holds about 2,600 devices with the extracted bootstrap generators' fingers merged (doc/notes/bootstrap_fingers.md).

## Commands

The main job, on a fresh machine: the whole circuit at the typical corner from a ramped start-up over two frames with an fs/4 tone (the power bench), with the four outputs plotted to build/outputs_tt.png. On a fresh clone of e4c4699 with an empty HOME it took 465 s (7.8 minutes), build included, with no other run on the machine.

    make demo

The tests, as CI runs them (build from source, draw and extract the layouts, pytest, the whole sign-off run of both configurations, the open items):

    make test

`make crossed` runs the shortest bench of each block at the crossed corners (doc/crossed_corners.md), outside CI. Its run on the cells of fe2e0c4 ended SIGNOFF PASS, and its spec check took 489 s on six slots. `make release` runs `signoff run --release` on each configuration. Its run on the sampling configuration (signoff/iwaku_sampler.toml, tree of eb3f2eb) ended SIGNOFF PASS in 20 minutes on 8 cores; the main configuration's release run, about 70 minutes, has not been made yet. `python3 doc/datasheet.py BUILD --run NAME` regenerates doc/datasheet.md and its plots from a run's build folder.

The sign-off command `signoff` is a tool this project needs. It is installed on the project's machines and is not part of this repository. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. The project also needs ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Icarus Verilog, Yosys with read_slang, Magic and netgen (through signoff), the stock OpenROAD flow under $FLOW_HOME with OpenROAD, KLayout and eqy, and a Python with the klayout module in $PYTHON_EXE, into which .ci/run installs gdstk. .ci/run installs the Python packages and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, hierarchy in pfb_top |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice decks, their post scripts and the sequencer testbench |
| iwaku/ | measurement code, the charge model with mismatch and parasitics, the switch terms from block runs, and the tester procedure (Python) |
| layout/ | the gdstk script that draws pfb_bootstrap and pfb_slice0 with the kit's PCells, and the layout plot |
| flow/ | synthesis of the sequencer to kit cells and its event-driven view, the stock OpenROAD flow of the sequencer, the merge of the extracted bootstrap's fingers |
| signoff/ | sign-off configurations, the copies of the locked limits, open items |
| doc/ | datasheet and its generator, design review table, floorplan, crossed corners, design notes, plots |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
