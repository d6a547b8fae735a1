# Whole-circuit runs slowed by the extracted bootstrap generators

With both drawn cells extracted, a whole-circuit run at tt took 13 minutes of one core for 171 ns (power bench, signoff sim on a lightly loaded machine), about 4.6 s a nanosecond against 2.9 s in the clean-clone CI run before the cells were drawn. A testmode run of 1,170 ns would then take about 90 minutes.

## Cause

Magic writes every finger as a device of its own. The drawn pfb_bootstrap has 92 of them where the schematic has 26, and the circuit holds 26 generators, so the device count of a whole-circuit run rose from 2,605 to about 4,300. Nearly all of a run's time goes into evaluating the device models.

## Fix

The whole-circuit configuration takes Magic's extraction of pfb_bootstrap with parallel fingers written back as one device each (flow/merge_fingers.py: summed width, ng fingers, summed junction areas and perimeters, which the kit's subcircuit takes as totals; every wiring capacitor kept). The sampling configuration and the crossed corners judge Magic's own netlist. The two are not identical in the sampler bench: at ss_cold the merged netlist gave 82.6 dB of SFDR (200 MHz) where Magic's own gave 77.7 dB, both far above 62 dB (signoff sim, extracted slice in both). We have not found the cause of that difference.
