# Feedback node undershoot in the clock generator

At ff_hot the stress bench finds the worst thin-oxide voltage of the whole circuit in pfb_clkgen. F1 falls to -0.43 V just after CLK rises, so XG17 sees 1.77 V drain to source and XG17 and XG18 see 1.73 V gate to drain. F2 does the same on the other edge (XG27, 1.74 V). The limit is 1.65 V.

## Cause

F1 is driven by the last inverter of the gap delay (0.6/0.3 um at L = 0.3 um) and is the gate of XA22, the 4 um PMOS next to the NOR output. When CT rises, XA23 pulls A2 and, through XA22, also A2M down by about 1 V in 50 ps. The channel and overlap capacitance of XA22 couples this step into F1, which the small inverter cannot hold. F2 and XA12 behave the same way.

## Fix

Swap the two PMOS of each NOR, so the feedback input sits at the supply and the clock input at the output:

    XA11 A1M F2 VDD VDD sg13_lv_pmos w=4u l=0.13u
    XA12 A1  CB A1M VDD sg13_lv_pmos w=4u l=0.13u
    XA21 A2M F1 VDD VDD sg13_lv_pmos w=4u l=0.13u
    XA22 A2  CT A2M VDD sg13_lv_pmos w=4u l=0.13u

The device that sees the fast edge then has CT on its gate, and the node under the F1 device moves little. This was run only on the clock generator alone (CLK through 50 ohm with 100 ps edges, PHI1 and PHI2 loaded with lumped gates of their receivers), not in the whole circuit:

| Corner | F1 minimum, present | F1 minimum, swapped | Worst device, present | Worst device, swapped | Gap, present | Gap, swapped |
|---|---|---|---|---|---|---|
| tt | -0.32 V | -0.06 V | 1.52 V | 1.38 V | 0.35 to 0.42 ns | 0.36 to 0.44 ns |
| ss_hot | -0.28 V | -0.05 V | 1.36 V | 1.23 V | 0.56 to 0.67 ns | 0.57 to 0.69 ns |
| ss_cold | -0.21 V | -0.06 V | 1.29 V | 1.31 V | 0.46 to 0.57 ns | 0.47 to 0.58 ns |
| ff_hot | -0.44 V | -0.05 V | 1.77 V | 1.47 V | 0.31 to 0.37 ns | 0.32 to 0.38 ns |

The swap moves the gap by 5 to 16 ps. Note that the gap at ss_hot is above 0.6 ns with either order, which the phases bench reports on its own.
