# Sampling switch of 0.25 um a unit does not settle

With 0.25 um of sampling switch a unit in pfb_slice0, driven by pfb_bootstrap, the sampler bench reads a tracking residue of 0.162% at ss_hot and 0.104% at ss_cold, against the 0.1% budget. SFDR still holds (77.3 dB at ss_hot, 75.7 dB at ss_cold).

## Cause

The 29-unit group settles with a time constant of about 0.21 ns at ss_cold, source included. A 40-unit line would have about 0.22 ns, inside the 0.25 ns rule, but the rule assumes that the gate rises within 0.15 ns. The bootstrapped gate reaches half its swing only about 0.33 ns after PHI1 rises at ss, so too few time constants are left in the window.

## Fix

We use WU = 0.5 um (14.5 um for the 29-unit group, 20 um for a 40-unit line). The 29-unit group then settles with a time constant of about 0.14 ns at ss_hot and ss_cold, and the residue is below 0.005% at every corner. The gate load doubles. The 1 pF boot capacitor and the 20 um pulldown stack of pfb_bootstrap are sized for it, and SFDR at 200 MHz rises to above 83 dB at every corner.
