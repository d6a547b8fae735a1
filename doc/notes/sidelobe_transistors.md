# Channel 0's side-lobe on the transistors

The side-lobe is the reason the bank exists, and until now only the model and the test-mode prediction gave it. Neither can see a term that a DC input hides, such as the input coupling onto held plates. The channels bench now reads channel 0 at the two lobes beyond its first null that the model gives highest, each at two phases 90 degrees apart, against a zero-input frame in steady state.

## Method

- The lobes are taken from the window model with the switch terms and held shares of the block runs at tt on the repaired netlists (run by hand): 0.2138 fs at 59.71 dB and 0.4385 fs at 59.91 dB below the centre gain, against 60.04 and 60.39 dB for the other two.
- Frame 0 is the first that VALID marks after start-up and frame 1 the zero-input reference. Frame 2 carries DC and fs/2, frames 3 and 4 fs/4 at 0 and 90 degrees, frames 5 to 8 the two lobes at 0 and 90 degrees, all at 0.2 V differential.
- Every tone runs from the middle of phi2 in the cycle 15 before its frame to the same point of its own cycle 15. The buses, the held plates and the outputs all see the tone until their own opening, and no edge falls inside an opening of O, the release of R or a tracking window. The post script checks the stimulus at every tap's sampling and at the opening of O.
- The two X0 parts of a lobe are the real and imaginary parts of channel 0's response there, so their root sum of squares is its magnitude whatever the sampling lag. The figure is the centre gain over the highest of the two, in dB (iwaku/channels.py, lobe_figures).

The bench grew from four frames to nine, and a channels run at tt took 35 CPU minutes on a loaded machine, against 18 before.

## What it found

On the first run (tree of fc1c621) channel 0 read 48.2 dB at 0.2138 fs, which led to the branch-weight repairs of doc/notes/branch_junctions.md. After them, `signoff sim signoff/iwaku.toml channels` gave 55.36 dB at tt (the lobes 57.33 and 61.50 dB below the input, the centre gain 1.98 dB), 55.37 dB at ff_hot and 51.71 dB at ss_cold, where the 0.4385 fs lobe read 53.62 dB below the input. Isolation rose from 47.1 to 62.4 dB at tt and the gain spread fell to 0.018 dB. The CI run of 2456b3d, with the rebuilt test path, read 55.37, 55.07, 53.72 and 55.37 dB (tt, ss_hot, ss_cold, ff_hot).

## Open: the figure is not converged

The lobes are 0.1 to 0.3 mV at the outputs, and the whole-circuit decks run at reltol 1e-2, whose Newton acceptance at 0.4 V is 4 mV. Short decks of our own (start-up, zero frame, one lobe at 0 and 90 degrees, a zero frame; each run by hand on the netlists of the channels runs, not committed) show how far the reading moves:

| Corner | Lobe | Deck | reltol 1e-2 | reltol 1e-3 |
|---|---|---|---|---|
| tt | 0.2138 fs | short | 57.33 dB | 56.84 dB |
| ss_cold | 0.4385 fs | short | 65.69 dB | 62.24 dB |
| ss_cold | 0.4385 fs | channels, frames 7 and 8 | 53.62 dB | |

(levels below the input; the centre gain is 1.98 dB at tt and 1.91 dB at ss_cold). At ss_cold the same lobe reads 12 dB apart in two decks at 1e-2 whose frames before it differ, and 3.4 dB apart between 1e-2 and 1e-3 in the short deck, while the zero frames read 0.0000 mV in every run. The 51.71 dB at ss_cold is therefore not a figure of the circuit. The row stays open until the bench is shown converged, which the work on CI cost and convergence takes up.

## Open: the source impedance

The bench drives each input through 50 ohm. While tap n tracks, the source charges its w_n units, so its tracking lag grows by 50 ohm x w_n x 26.9 fF, 54 ps for tap 6 against 1.3 ps for tap 0, well beyond the 5 ps skew budget of the plan. A lag that grows with the weight is a window error of its own. The same short deck at tt with 1 ohm in place of 50 ohm reads the 0.2138 fs lobe 1.07 dB lower (58.40 against 57.33 dB), and the 0.4385 fs lobe at ss_cold moves by 0.16 dB, as a lag proportional to the weights predicts. The model leaves this out. The plan's skew budget and the source impedance of the specification's benches are at odds, and the window holds only for a source that is low against the switches.
