# Iwaku

Iwaku is a passive charge-domain polyphase-FFT filter bank on IHP SG13G2 for the IF path of an automotive FMCW radar receiver. It samples a differential IF input at 200 MS/s and, once every 16 clocks, delivers four differential outputs: DC (channel 0), fs/4 as I and Q (channel 1) and fs/2 (channel 2). A 13-tap window (a 10-tap Chebyshev window quantized to integers and convolved with a 4-tap rectangle) is sampled onto 25 fF cap_cmim units by bootstrapped switches, summed by charge sharing into four branches, and transformed by a passive radix-2 four-point FFT whose additions are charge sharing and whose negations are line swaps. The core draws no static current. The design follows the polyphase-FFT filter bank paper ("A 1GHz Signal Bandwidth 4-Channel-I/Q Polyphase-FFT Filter Bank", Sec. II and III) with one bank instead of interleaved ones.

```
            VINP/VINN (200 MS/s, 0.8 Vpp diff)
                 |
   CLK --> pfb_clkgen --phi1/phi2--> pfb_sequencer (RTL) --enables--+
                 |                                                    |
                 v                                                    v
     26 x pfb_bootstrap (tap n, P/N) ---GPn/GNn--->  +------------------------------+
                                                     | pfb_slice0  taps 0 4 8 12    |
     7 x pfb_boostdrv (R P1 RO P2 F1 F2 O)           | pfb_slice13 taps 1 5 9       |
        kicked lines ---------------------------->   | pfb_slice2  taps 2 6 10      |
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

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| function_tt, function: smallest centre gain | -3 to 0 dB | -1.951 | -1.875 | -1.854 | -2.038 | met |
| gain_match: spread of the four centre gains | 0.5 dB | 0.018 | 0.024 | 0.024 | 0.018 | met |
| isolation: channel-1 tone, other channels lower by | 30 dB | 65.0 | 65.3 | 65.5 | 64.5 | met |
| sfdr: sampling, 0.8 Vpp near fs/2, 200 MHz | 62 dB | 88.0 | 83.4 | 83.8 | 86.8 | met |
| sfdr_250mhz (stretch) | 62 dB | 87.4 | 82.0 | 82.6 | 84.3 | met |
| noise: worst channel, differential, without O | 300 uVrms | | 199 | | 222 | met |
| coefficients: test mode, share of 40/240 | 3 % | 1.04 | 1.01 | 0.87 | 6.87 | open at ff_hot |
| power: test buffer off | 4 mW | 1.88 | | | | met |
| sidelobe (model, mismatch), stretch 45 dB | 38 dB | | | | | open: window bench not built |
| model_agreement: channel-1 gain | 0.5 dB | | | | | open: model not built |
| logic_bench, logic_reset | 0 | | | | | open: logic bench not built |
| flow_violations, flow_setup, flow_hold | 0, 0 ns | | | | | open: flow not built |

The centre gains of the four channels at tt are -1.934 dB (DC), -1.942 dB (I), -1.933 dB (Q) and -1.951 dB (fs/2). With the O opening counted, the noise is 372 uVrms at ss_hot and 416 uVrms at ff_hot, the figure the ADC sees. Noise is an estimate from .noise on each phase's network, propagated through the charge equations, since ngspice has no periodic noise analysis.

Every figure above is from the schematic (no block is drawn yet) and comes from the CI run described under "Run times", `signoff run signoff/iwaku.toml` on a clean clone. The side-lobe, model agreement, logic bench and flow rows have no bench yet and are open in signoff/pending, with every other item not met or not built.

## Changes from the plan

- Sampling switches are 0.5 um a unit, not 0.25 um. The bootstrapped gate is only half up 0.33 ns into the window at ss, so the smaller switch left 0.16 % of tracking residue (doc/notes/sampling_switch_width.md).
- The whole-circuit decks run the sequencer as its synthesized kit-cell netlist, not through d_cosim. Icarus cannot follow ngspice back over a rejected time step, which the CI-length runs need (doc/notes/cosim_time_reversal.md). The d_cosim view has its own check in pytest.
- The kicked line driver times its kick from the line itself, so one cell serves every line load. Its boost capacitor sits in pfb_top, sized per line.
- The clock generator's gap chain uses L = 0.28 um, and the feedback input of each NOR sits at the supply end (doc/notes/clkgen_gap.md, doc/notes/clkgen_feedback_undershoot.md).
- The test mux level shifters get an overlapped drive (doc/notes/testmux_shifter_overlap.md).

## Run times

The CI run on a clean clone with an empty HOME (`bash .ci/run`, 8 cores) took 3885 s: 17 minutes of pytest (the phases, boost and stress runs among them) and 47.5 minutes of `signoff run`, whose longest benches are the whole-circuit testmode runs (1200 ns each). One whole-circuit frame (80 ns, kit-cell sequencer, gear with reltol 1e-2 and KLU) took 235 s at tt, 216 s at ss_cold and 223 s at ff_hot in that run's channels bench (nine frames in 35.2, 32.4 and 33.5 minutes, four corners in parallel).

That run ended SIGNOFF FAIL on one item that was not yet listed, the coefficients row at ff_hot (6.87 %). It is now in signoff/pending with its figures. The run was not repeated after that change.

## Commands

The main job, on a fresh machine: the whole circuit over nine frames at the typical corner, with the four outputs plotted to build/outputs_tt.png.

    make demo

The tests, as CI runs them (build from source, pytest, the whole sign-off run, the open items):

    make test

The sign-off command `signoff` is a tool this project needs. It is installed on the project's machines and is not part of this repository. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. The project also needs ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Icarus Verilog and Yosys with read_slang. .ci/run installs the Python packages and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, hierarchy in pfb_top |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice decks and their post scripts |
| iwaku/ | measurement code, charge equations and tester procedure (Python) |
| flow/ | synthesis of the sequencer to kit cells |
| signoff/ | sign-off configuration, the copy of the locked limits, open items |
| doc/ | design review table, design notes |
| tests/ | pytest tests, test inputs in tests/cases/ |
