# Test mux level shifters: overlapped drive

The stress run at ff_hot found every switching level shifter of pfb_testmux driving one output about 0.43 V below ground, so its thick-oxide PMOS saw 4.06 V against VDDH = 3.63 V (see the note on the shifter undershoot). The output that had just been released by its pull-down floated at 0 V while the other output swung by 3.6 V.

## Fix

Each shifter is now driven through pfb_testmux_overlap, whose two outputs rise fast and fall slowly (weak NMOS, L = 1 um). The rising input always leads the falling one, so both pull-downs are on for a moment at every edge and neither output floats. The pull-downs went from 4 um to 8 um to hold the low output against the coupling of the other.

With the test mux and buffer alone at ff_hot (TEST_EN and TEST_CH0 toggling through 50 ohm with 100 ps edges, a dev deck), the lowest shifter output is now -35 mV, against -0.43 V before. That still puts 3.665 V on the low-side PMOS for well under a nanosecond at each mode change, 35 mV above VDDH, and this stays open in the stress check.
