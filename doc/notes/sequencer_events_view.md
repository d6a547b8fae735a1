# Event-driven sequencer for the long whole-circuit decks

The main configuration took 74 minutes in CI against the 50 aimed at, and the testmode bench alone took 62 to 69 minutes a corner. A whole-circuit run spends about 90 % of its time in loading the device models, and the kit-cell sequencer holds 1,408 of the circuit's transistors.

## What we tried

Over the first 112 ns of the testmode deck at tt (start-up and frame 0):

| Sequencer view | Time points | Iterations | Time (s) | X0 at 110 ns (mV) |
|---|---|---|---|---|
| kit cells, tstep 0.1 ns | 1,519 | 8,535 | 259 | 1.4372 |
| kit cells, tstep 0.5 ns | 1,114 | 7,711 | 237 | 1.4372 |
| event-driven gates | 3,684 | 17,662 | 292 | 1.4416 |
| event-driven gates, trtol restored | 1,580 | 7,986 | 143 | 1.4371 |

A coarser print step saves little, because the clock edges set the step. The event-driven view halves the cost of an iteration, but ngspice cuts trtol from 7 to 1 as soon as a netlist holds any XSPICE device ("Reducing trtol to 1 for xspice 'A' devices"), and the extra time points took all of the gain. `set xtrtol=7` before `tran` keeps the default. The digital gates and bridges hold no analog state of their own, so the default truncation error control is the one the rest of the circuit already runs at.

## The view

flow/netlist_to_events.py writes the synthesized kit-cell netlist (build/rtl/pfb_sequencer_cells.v) as ngspice's digital primitives, one small group of gates for each kit cell and a d_dff for each reset flop, into build/rtl/pfb_sequencer_events.spice. Each output is driven by a kit buffer (sg13g2_buf_1) behind its bridge, so the line drivers see real edges, and each flop's clock pin stays on PHI1 or PHI2 as a kit inverter, so the clock generator keeps its load. The flops' clock-to-output delay is a fixed 150 ps.

## Checked against the kit-cell netlist

The channels deck was run with each view at tt and ss_cold (dev copies of benches/channels.sp, the same tree otherwise):

| Figure | tt, kit cells | tt, events | ss_cold, kit cells | ss_cold, events |
|---|---|---|---|---|
| gain_0_db | -2.0451 | -2.0446 | -1.9652 | -1.9629 |
| gain_1i_db | -2.0086 | -2.0084 | -1.9352 | -1.9181 |
| gain_1q_db | -1.9921 | -1.9913 | -1.9196 | -1.9161 |
| gain_2_db | -1.9919 | -1.9914 | -1.9302 | -1.9256 |
| gain_spread_db | 0.0532 | 0.0533 | 0.0456 | 0.0469 |
| isolation_db | 54.561 | 54.593 | 54.806 | 54.807 |

The gains move by at most 0.017 dB, but isolation moves by 0.032 dB at tt, more than the 0.02 dB that a change of view may move a figure. An earlier cut of the view, with ideal 100 ps output edges and capacitors for the clock pins, moved isolation by 0.058 dB and the ss_cold gains by up to 0.019 dB. So the channels deck keeps the kit-cell netlist, and only the testmode deck runs the event-driven view. Its 14 frames read ratios of DC levels, and at tt X0 at the end of frame 0 differs by 0.1 uV in 1.44 mV between the views (table above). The power bench (the logic's own supply current), the phases bench (enable timing against the windows, which the real clock-to-output delay sets) and the stress bench also keep the kit-cell netlist.
