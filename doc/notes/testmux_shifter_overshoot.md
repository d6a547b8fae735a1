# Level shifter outputs above VDDH after the overlapped drive

With the overlapped drive and 8 um pull-downs in pfb_testmux, the stress bench at ff_hot no longer finds an output below ground (the lowest is -34 mV), but the high output of a switching shifter now rises above VDDH. When TEST_EN rises, GH0B of XLS0 reaches 3.79 V and ENHB of XLSE 3.79 V, so XLS0.XN1 sees 3.79 V drain to source. When TEST_EN falls, GH0 and ENH reach 3.71 and 3.73 V. Shifters whose input does not change (XLS1 to XLS3 with channel 0 selected) stay within 2 mV of the rails.

## Cause

The high output is held only by its 1 um PMOS. The rising input of the 8 um pull-down on that output couples through the pull-down's gate-drain capacitance and lifts the output by about 0.15 V before the pull-down conducts. The wider pull-down doubled this capacitance.

## Fix

Not tried here. A fix has to hold the high output harder than the 1 um thick-oxide PMOS does, or slow the input edge at the pull-down gates so that the PMOS can follow.
