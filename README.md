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

RESULTS_TABLE

## Commands

The main job, on a fresh machine: the whole circuit over nine frames at the typical corner, with the four outputs plotted to build/outputs_tt.png.

    make demo

The tests, as CI runs them (build from source, pytest, the whole sign-off run, the open items):

    make test

The sign-off command `signoff` is a tool this project needs; it is installed on the project's machines and is not part of this repository. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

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
