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

Figures from the clean-clone run of commit ba17a87 (`bash .ci/run` with an empty HOME on 8 cores, called "CI run" below). The whole-circuit benches simulate pfb_bootstrap and pfb_slice0 from their extracted layouts and every other block as a schematic with estimated wire loads; the sampling configuration simulates the two drawn cells alone, extracted.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| function_tt, function: smallest centre gain (dB) | -3 to 0 | -2.065 | -1.979 | -1.984 | -2.148 | met |
| gain_match: spread of the four centre gains (dB) | 0.5 | 0.053 | 0.042 | 0.046 | 0.056 | met |
| isolation: channel-1 tone, other channels lower by (dB) | 30 | 54.5 | 55.0 | 54.8 | 53.9 | met |
| sfdr, sampling configuration (extracted), worst of 5 seeds (dB) | 62 | 83.98 | 79.00 | 77.27 | 88.84 | met |
| sfdr_250mhz (stretch, sampling configuration) (dB) | 62 | 84.49 | 81.86 | 77.58 | 96.83 | met |
| sfdr, whole-circuit configuration, nominal (dB) | 62 | 92.5 | 90.2 | 82.6 | 87.9 | met |
| sfdr_250mhz (stretch, whole-circuit configuration) (dB) | 62 | 91.1 | 84.9 | 80.5 | 86.9 | met |
| noise: worst channel, without O (uVrms) | 300 | | 260 | | 289 | met |
| coefficients: test mode, share of 40/240 (%) | 3 | 0.33 | 0.40 | 0.36 | 0.37 | met |
| window_prediction (project's own): predicted side-lobe (dB) | 55 | 52.5 | 52.8 | 53.1 | 51.8 | open |
| power: test buffer off (mW) | 4 | 1.82 | | | | met |
| first_frame (project's own): first VALID frame, zero input (mV) | 2 | 0.17 | 0.15 | 0.14 | 0.18 | met |
| sidelobe (model, mismatch), stretch 45 dB | 38 | | | | | open: window bench not built |
| model_agreement: channel-1 gain | 0.5 dB | | | | | open: model not built |
| logic_bench, logic_reset | 0 | | | | | open: logic bench not built |
| flow_violations, flow_setup, flow_hold | 0, 0 ns | | | | | open: flow not built |

The clean-clone run of the commit before, 60afb12, read 2.82 mW of power, because the test buffer's new input stage then drew 0.33 mA from VDDH while off (doc/notes/testbuf_kickback.md). The centre gains at tt are -2.065 dB (DC), -2.028 dB (I), -2.012 dB (Q) and -2.012 dB (fs/2). With the O opening counted, the noise is 461 uVrms at ss_hot and 514 uVrms at ff_hot, the figure the ADC sees. Noise is an estimate from .noise on each phase's network, propagated through the charge equations, since ngspice has no periodic noise analysis.

The project's own rows (CI run, every one met but window_prediction): clock gap 0.329 to 0.557 ns on the clock generator's bench and 0.324 to 0.562 ns over five seeds at ss_hot, ss_cold and ff_hot (window 0.3 to 0.6 ns); enable margin at least 0.491 ns and line gap at least 0.331 ns on the whole circuit; P2 bridge residue at most 0.003 % and F1 join residue at most 0.020 % at the slow corners (0.1 %); kicked overdrive at least 0.158 V (P1, P2) and 0.219 V (RO, O, F1) at the slow corners (0.15 V); thin oxide at most 1.629 V over a frame of the whole circuit at ff_hot with VCM at 0.43 V (1.65 V); thick oxide at most 3.6343 V (3.635 V); the test mux's gates within 85 mV of VDDH and no missed flip; the sequencer's testbench with no failure on the RTL and on the kit-cell netlist, and through d_cosim.

## Blocks

| Cell | What it does |
|---|---|
| pfb_clkgen | two-phase non-overlapping clock: PHI1 while CLK is high, PHI2 while CLK is low |
| pfb_sequencer | frame counter, phase enables and test-select latch (RTL, rtl/pfb_sequencer.sv) |
| pfb_bootstrap | bootstrapped gate of one tap's sampling switches, one a tap and side (drawn) |
| pfb_boostdrv | kicked line driver: LINE goes to VDD while EN and WIN are high, then KICK lifts it through a boost capacitor of three times the line, placed in pfb_top |
| pfb_slice0 | branch 0, taps 0, 4, 8 and 12 (1, 29, 29 and 1 units), both sides (drawn) |
| pfb_slice13 | branch 1, taps 1, 5 and 9 (4, 37 and 19 units); branch 3 is the same cell reversed in time (taps 11, 7 and 3) with its halves swapped |
| pfb_slice2 | branch 2, taps 2, 6 and 10 (10, 40 and 10 units) |
| pfb_fft | radix-2 four-point charge-sharing FFT on the half buses ZmHS (branch m, half H, side S), with the bus resets and output switches |
| pfb_testmux | test-path channel select, thick-oxide pass gates on VDDH |
| pfb_testbuf | thick-oxide PMOS source followers on VDDH onto TOUT, biased from an rppd reference, off unless ENH is high |
| pfb_top | the filter bank; the deck supplies pfb_sequencer as kit cells or as event-driven gates |

## Drawn cells

| Cell | Size | Area | Extracted wiring | DRC | LVS |
|---|---|---|---|---|---|
| pfb_bootstrap | 28.2 um x 43.7 um | 1,233 um2 | 91.9 fF | clean | 27 devices, 6 ports match |
| pfb_slice0 | 122.5 um x 125.5 um | 15,374 um2 | 809.2 fF | clean | 82 devices, 17 ports match |

(Areas and wiring from the sampling configuration in the CI run; DRC is the kit's KLayout deck, LVS is Magic and netgen, both through signoff.) Every row of branch 0 carries 1.545 fF of route a unit and a 1.89 fF stub, and the half buses 27.5 and 27.0 fF (doc/floorplan.md). The layouts are drawn in doc/plots/layout_pfb_bootstrap.png and doc/plots/layout_pfb_slice0.png.

## Changes from the plan

- P1 is held on with R while RST_N is low, so reset clears every unit to VCM and the first frame that VALID marks is right (doc/notes/reset_clearing.md). RST_N must stay low for at least one clock cycle.
- P2 is a level from the rising phi2 of cycle 12 to that of cycle 13, and its driver's window input is tied high. In the phi2 window of cycle 13 alone the bridge left 0.18 to 0.29 % of a step at the slow corners (doc/notes/half_bridge_settling.md). ro_en and p2_en are now one register, so synthesis adds an output buffer.
- Branch 0 is drawn with one sub-group a row and every row its own node with its own switch fingers (doc/notes/slice0_row_nodes.md). Branches 1 to 3 stay schematic and carry the wire loads extracted from branch 0: a top plate has 1.44 fF a unit and 1.90 fF a row of up to six units to ground, and 0.052 fF a unit to the input line and to its half bus. A half bus has 27.5 or 27.0 fF in all and a gate line 30 fF. Lumping the whole top-plate load to ground had leaned the window by branch (doc/notes/branch_wire_estimates.md).
- The clock generator's gap is an rppd and gate-capacitance RC, and its PHI2 buffer is scaled to the lighter PHI2 load (doc/notes/clkgen_gap_loads.md).
- The test-mux level shifters have cascoded pull-downs and a holding pair (doc/notes/testmux_shifter_cascode.md), and the RO and O boost capacitors are sized from their lines (doc/notes/kick_level_small_lines.md).
- The whole-circuit decks run the drawn bootstrap generator from Magic's extraction with its parallel fingers merged (doc/notes/bootstrap_fingers.md); the sampling configuration judges Magic's own netlist.
- The sampling switches are 0.5 um a unit, and the whole-circuit decks run the sequencer as its synthesized kit-cell netlist, as before (doc/notes/sampling_switch_width.md, doc/notes/cosim_time_reversal.md).
- The test buffer has a small input follower ahead of each output follower, so the output follower's gate-source charge no longer reaches the selected output while its 5 pF settles. Each test-mode reading held -3.9 % of the previous one, which leaned the window (doc/notes/testbuf_kickback.md). TOUT sits at about 2.6 V at tt, one more VSG above the output than the plan's 1.4 V. The reset switches are twice as wide, so that the one phi1 window of cycle 15 clears the units at the slow corners too (doc/notes/unit_clearing_residue.md).

## Logic and transistors

The sequencer is RTL (rtl/pfb_sequencer.sv), synthesized to the kit's standard cells for the whole-circuit decks. The logic bench (benches/tb_logic.sv, run by benches/logic.py in Icarus) checks the RTL and the kit-cell netlist against a reference model of the phase table written in the testbench, through normal frames, every test select, TEST_EN and TEST_SEL changed in every cycle of a frame, and reset asserted at four points of every cycle and released in either phase, in test mode too. It counts unknown outputs after reset, and a tracker fails any VALID frame that reads a unit not cleared since power-up or since its last reading. The older sequencer bench (benches/tb_pfb_sequencer.sv) and a d_cosim check stay as the project's own rows. flow/run_flow.py takes the RTL through the kit's stock OpenROAD flow with phi1 and phi2 as 200 MHz clocks, a 5 % derate and the slow and fast corners in one run. The flow's own `make lvs` fails as installed, so the script checks the router's DRC count against its report, antenna violations after routing, the kit's KLayout DRC deck on the final GDS (density rules off, since a bare block has no fill) and, with eqy, that the routed netlist is equivalent to the synthesized one. It re-times the final design at 250 MHz too. The testmode deck, the longest run, simulates the same kit-cell netlist as ngspice's event-driven gates, with kit buffers on its outputs and kit inverters as its clock-pin loads (flow/netlist_to_events.py, doc/notes/sequencer_events_view.md); every other whole-circuit deck runs the transistors of the kit cells. The test-mux select decode, the level shifters and the line drivers' enable gates stay hand-drawn transistors, because they sit inside analog cells on their own supplies and edges (the decode drives the 3.3 V shifters through an overlap stage, the drivers AND the enable with the clock window).

## Run times

The clean-clone run of 60afb12 took 3,566 s (59 minutes) with an empty HOME on 8 cores, and that of ba17a87 took 3,351 s (56 minutes), against the 50 minutes aimed at (signoff/pending lists it). The table is from the run of 60afb12. It ran the main configuration (3,444 s of simulation) and, beside it on three cores, the sampling configuration (3,548 s), so 11 runs shared the 8 cores for most of the hour. The minutes below are the wall time of each run under that load, not its CPU time: alone, a sampler run takes about a minute and a testmode run about 22 minutes (testmode run of the dev tree, four corners at once).

| Configuration | Bench | tt | ss_hot | ss_cold | ff_hot | Other runs | Minutes |
|---|---|---|---|---|---|---|---|
| iwaku | boost |  | 0.5 | 0.4 | 0.6 |  | 1.5 |
| iwaku | channels | 24.1 | 20.2 | 22.2 | 19.5 |  | 86.0 |
| iwaku | clkgen | 1.0 | 0.9 | 0.9 | 1.0 | 15 more runs, 14.8 | 18.6 |
| iwaku | noise |  | 0.1 |  | 0.1 |  | 0.2 |
| iwaku | phases | 7.2 | 6.3 | 6.7 | 6.5 |  | 26.7 |
| iwaku | power | 12.3 |  |  |  |  | 12.3 |
| iwaku | rocheck |  | 0.6 | 0.7 |  | 1 more runs, 0.5 | 1.8 |
| iwaku | sampler | 4.9 | 4.6 | 4.7 | 4.8 | 4 more runs, 18.1 | 37.1 |
| iwaku | sequencer_cosim | 1.1 |  |  |  |  | 1.1 |
| iwaku | settling |  | 1.4 | 1.2 |  |  | 2.6 |
| iwaku | stress |  |  |  |  | 1 more runs, 20.8 | 20.8 |
| iwaku | testmode | 35.0 | 32.0 | 34.4 | 34.0 |  | 135.4 |
| iwaku | testmux | 1.7 | 1.8 | 1.5 | 1.7 |  | 6.7 |
| iwaku_sampler | sampler |  |  |  |  | 24 runs (5 seeds and 250 MHz at each corner) | 175.3 |
| all | | | | | | | 526 |

The testmode runs started 9 minutes in and ended after 44 minutes. signoff starts the runs in the order of their rows, so the stress run, whose rows come late, started only after 37 minutes, and the sampling configuration's 24 short runs, three at a time under the load, took as long as the main configuration. The testmode deck runs the sequencer as event-driven gates, which halved its cost (doc/notes/sequencer_events_view.md). The whole circuit holds about 2,600 devices with the extracted bootstrap generators' fingers merged (doc/notes/bootstrap_fingers.md).

## Commands

The main job, on a fresh machine: the whole circuit at the typical corner from a ramped start-up over two frames with an fs/4 tone (the power bench), with the four outputs plotted to build/outputs_tt.png. Its simulation took 9.5 minutes on one core here beside six other runs, and `make demo` took 9.1 minutes on the tree before the reset switches were widened.

    make demo

The tests, as CI runs them (build from source, draw and extract the layouts, pytest, the whole sign-off run of both configurations, the open items):

    make test

`make crossed` runs the block benches at the crossed corners (doc/crossed_corners.md), outside CI.

The sign-off command `signoff` is a tool this project needs. It is installed on the project's machines and is not part of this repository. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. The project also needs ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Icarus Verilog, Yosys with read_slang, Magic and netgen (through signoff), and a Python with the klayout module in $PYTHON_EXE, into which .ci/run installs gdstk. .ci/run installs the Python packages and runs `make test`.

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
