# Kit-cell sequencer stalled at ss_cold with the SPARSE solver

benches/sequencer_cells_check.sp runs 185 ns of the 99-cell sequencer netlist. At tt it finished in 3 to 11 minutes, depending on the load of the machine, but at ss_cold the run had not finished after 29 minutes and was stopped.

## Cause

A 4 ns excerpt of the same deck at ss_cold took 76 s, and 54 s of it went into matrix factorization, about 80 ms for each of 659 factorizations. At tt a factorization of the same netlist took under 2 ms. The number of time points and iterations was normal, so the solver, not the time step, was the bottleneck. Why SPARSE slows down this much at -40 C was not found.

## Fix

The deck sets `.option klu`. The same 4 ns excerpt then took 10 s, and the whole check finished at tt, ss_cold and ff_hot with `sequencer_errors = 0`. KLU is only unsafe for `.noise`, so every transient deck that includes build/rtl/pfb_sequencer_cells.spice should set it too.
