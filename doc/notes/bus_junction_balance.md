# Unequal half buses in the FFT

Every half bus takes part in the window through its parasitic, which steals charge from its branch when P1 and P2 share, so the four branches weigh alike only if their buses carry the same fixed load. In pfb_fft they did not:

- The output switches (4 um, two fingers) sit on halves 0A, 0B, 1B and 2A only, which put about 4, 2, 2 and 0 fF of junction and overlap on branches 0 to 3. The third design review found that this alone takes the ideal window from 59.65 to 56.7 dB, and that 1 fF more on one branch costs about 0.8 dB.
- The stage 1 and stage 2 switches have eight fingers. With an even count the drain takes four inner strips and the source five, so the drain has less junction (3.04 against 3.64 um2 at 16 um). Halves 0A, 0B and 1B had two drains, 3A, 2B and 3B two sources.

## Fix

- Halves 1A, 2B, 3A and 3B carry a dummy output junction, the same 4 um device with its drain on the bus and its gate and source on VSS, so it matches the output switch's junction and overlap while O is off.
- Stages 1 and 2 are turned so that every half has one drain and one source. Stage 1 puts its drains on 0A, 3A, 0B and 1B, stage 2 on 1A, 2A, 2B and 3B. A switch is symmetric, so only the junction areas move.

The block runs at tt (doc/notes/branch_junctions.md) read every A bus at 52.87 fF and every B bus at 53.49 fF of switch capacitance. The A and B halves differ because the half bridge's drain is on A, but every branch has the same pair, so the branches still weigh alike.

The planted fault on the I pair of stage 2 (tests/faults/fft_f2_i_pair_straight.patch) follows the turned devices.
