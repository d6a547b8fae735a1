# Whole-circuit decks: d_cosim lost to rejected time steps

The plan ran the sequencer's RTL through d_cosim (Icarus) in the whole-circuit decks. With ngspice's default tolerance a nine-frame channels run took 57 minutes at tt, so the testmode bench (14 frames) at the slow corners could not fit the CI limit. With `reltol=1e-2` the channels run took 19 to 31 minutes and its figures moved by less than 0.015 dB, but ngspice then printed `time reversal ... in Icarus Shim VPI` 28 to 78 times a run (tt with trap, ss_cold with gear). Any ngspice error voids a sign-off run.

## Cause

A rejected analog time step takes ngspice back to the last accepted point after the adc_bridge has already passed a later time to Icarus, which cannot go back. The looser tolerance rejects more steps near the clock edges, where the sequencer's inputs switch.

## Fix

The channels and testmode decks include the synthesized kit-cell netlist of the sequencer (build/rtl/pfb_sequencer_cells.spice) in place of the d_cosim view, as the power and phases decks already did. It is the logic the chip has, it has no time to go back on, and at ss_cold with `reltol=1e-2` and KLU it ran at 2.5 s a nanosecond, about the speed of the d_cosim run. The d_cosim view stays, with its own check deck (benches/sequencer_cosim_check.sp), for runs at the default tolerance.
