# Sequencer through d_cosim lagged by 1 ns

The first run of benches/sequencer_cosim_check.sp at tt printed `sequencer_errors = 55`. Every output changed 1.08 ns after its registering edge, so the sample 1 ns after each edge still saw the old value, in both windows and for every line.

## Cause

The d_cosim code model has a `delay` parameter for its outputs, and when it is left out the delay is 1 ns, like the other XSPICE digital models. The RTL itself has no delay, and the bridges added only 10 ps and half of the 100 ps edge.

## Fix

The `.model` of d_cosim in benches/pfb_sequencer_cosim.spice now sets `delay=10p`. With it the same deck prints `sequencer_errors = 0` at tt. A 1 ps delay on the outputs inside the Verilog wrapper was tried first and changed nothing, because the lag was not in Icarus.
