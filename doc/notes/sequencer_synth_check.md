# Yosys check of the mapped sequencer reported undriven outputs

After dfflibmap and abc, `check -assert` in flow/synth_sequencer.tcl stopped with 20 problems, one for each output bit, all of them "used but has no driver". The mapped netlist itself was complete.

## Cause

Yosys knew the kit cells only as empty black boxes, so it could not tell which of their pins drive a net. Every net driven by a cell output looked undriven.

## Fix

The script reads the kit Liberty with `read_liberty -lib` before reading the RTL. The cells then carry their pin directions, and the check passes with no problem found.
