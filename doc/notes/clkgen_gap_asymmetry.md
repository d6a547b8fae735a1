# Unequal clock gaps from unequal phase loads

With L = 0.28 um in the gap delay, the phases bench still finds the gap above 0.6 ns at the slow corners. The two gaps of a cycle are not equal:

| Corner | Shorter gap | Longer gap |
|---|---|---|
| tt | 0.33 ns | 0.44 ns |
| ss_hot | 0.58 ns | 0.72 ns |
| ss_cold | 0.48 ns | 0.62 ns |
| ff_hot | 0.30 ns | 0.36 ns |

These figures depend on the solver settings by more than the margins at ff_hot and ss_cold. At ss_hot the longer gap is 0.72 ns with the deck's method=gear and reltol=1e-2, 0.66 ns with method=trap at the same reltol, and 0.65 ns with method=gear at the default reltol of 1e-3 (18.6 minutes against 5.9).

## Cause

The delay chains take their input from A1 and A2, ahead of the output buffers. PHI1 drives the 26 bootstrap generators and three line drivers, PHI2 only three drivers, so the PHI1 buffer is the slower one. Its delay adds to the gap after phi2 and comes off the gap after phi1. The difference grows with gate delay, so the spread across the corners (2.2 to 2.4 from the shorter gap at ff_hot to the longer at ss_hot) is larger than the factor of two that the 0.3 to 0.6 ns window allows.

## Fix

Take the chains from the outputs (XG11 and XG12 on PHI1, XG21 and XG22 on PHI2). Each gap then starts at the real edge of the other phase, and the buffers and their loads are inside the loop. With the clock generator alone (lumped receiver loads, not the whole circuit):

| Chain | ff_hot gaps | ss_hot gaps |
|---|---|---|
| from A1 and A2, four inverters (present) | 0.29 and 0.35 ns | 0.53 and 0.65 ns |
| from PHI1 and PHI2, four inverters | 0.46 and 0.48 ns | 0.88 and 0.90 ns |
| from PHI1 and PHI2, two inverters | 0.34 and 0.35 ns | 0.67 and 0.69 ns |

The two gaps now agree within 30 ps and the spread across these two corners is 1.96 to 2.05. The chain still has to be trimmed so that the gap lands between 0.3 and 0.6 ns at both ends, which was not done here.
