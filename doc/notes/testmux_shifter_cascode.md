# Test mux level shifters: cascoded pull-downs and held outputs

The level shifters of pfb_testmux must keep every thick-oxide device within VDDH (3.63 V at ff_hot, 5 mV allowed). In steady state the PMOS on the low side of each shifter already sees exactly VDDH, so every shifter output has to stay within 5 mV of its rails while the pair switches. With the overlapped drive and 8 um pull-downs the block bench at ff_hot found GH0B and ENHB at 3.81 V and the low outputs at -34 mV (see the notes on the shifter undershoot, the overlapped drive and the overshoot).

## Cause

Three couplings moved the outputs beyond the rails:

- The rising input of an 8 um pull-down lifted the high output through the pull-down's gate-drain capacitance before it conducted, and only the 1 um PMOS held that output.
- The falling input of the other pull-down pulled the low output below ground the same way, while the falling high output pulled it down through the PMOS gate-drain capacitance. At the end of the overlap the low output was held only by a pull-down that was turning off.
- The fast rise of ENH lifted the floating drain of the buffer's reference switch (XNE in pfb_testbuf, drain RX) above VDDH through its gate-drain capacitance. RX sits at VDDH while the buffer is off, so any coupling breaks the limit. The old bench showed 3.662 V there, hidden behind the shifters.

## Fix

- Each pull-down is a thin-oxide switch (4 um, L = 0.13 um) under a thick-oxide cascode (8 um) whose gate is on VDD. The switch's gate edges now land on the node between the two, which never rises above VDD, and only a static gate faces the output. A cascode gate on VDDH was tried first and rejected, because the node under the cascode then dips below ground with the output and puts VDDH plus the dip on the cascode's gate and source.
- A cross-coupled thick-oxide NMOS pair (1 um) holds the low output, with VGS up to VDDH, until the other output has fallen below a threshold. The low output is never left to float.
- A 200 fF MIM capacitor on each output slows its edges and dilutes the coupling from the other output.
- The overlap driver's slow falls are limited by a long NMOS (0.3/3 um) whose gate is on VDD, in series with a short switch. The long device's gate capacitance no longer couples onto the shifter inputs, which had reached -0.30 V.
- The enable shifter has twice the pull-down and an extra 600 fF MIM capacitor on ENH, so ENH rises at about 0.25 V/ns at ff_hot.

The price is speed. A channel change now takes 14 to 30 ns to reach 90 % of VDDH on the mux gate, and the buffer enable up to 30 ns (ss_hot), against about 1 ns before. The test path is set before a measurement and nothing times it, so this was accepted.

## Results

Block bench benches/testmux.sp: pfb_testmux and pfb_testbuf on their real loads (bank outputs at VCM +- 0.2 V on 200 fF, TOUTP and TOUTN on 5 pF), TEST_EN and TEST_CH stepping through 50 ohm with 100 ps edges through channels 0, 1, 3 and 2 and off. Figures from 3 ns on.

| Corner | thick_max_v | thin_max_v | Lowest output | Above VDDH | Mux gate high | Slowest switch |
|---|---|---|---|---|---|---|
| ff_hot (old shifters) | 3.806 V | 1.478 V | -34 mV | 176 mV | 3.630 V | |
| ff_hot | 3.6345 V | 1.477 V | -4.0 mV | 0.7 mV | 3.6295 V | 14.2 ns |
| tt | 3.305 V | 1.393 V | -5.1 mV | 0.1 mV | 3.299 V | 16.4 ns |
| ss_hot | 2.974 V | 1.260 V | -3.8 mV | 0.4 mV | 2.887 V | 29.5 ns |
| ss_cold | 2.974 V | 1.296 V | -4.1 mV | 0.1 mV | 2.956 V | 22.4 ns |
| ss_cold_high (ss, -40 C, 1.32 V, 3.63 V) | 3.636 V | 1.539 V | -6.3 mV | 0.0 mV | 3.624 V | 18.3 ns |
| ff_hot, VDDH redesign | 3.629979 V | 1.479 V | -83 mV | 13.3 mV | 3.629 V | 3.7 ns |
| tt, VDDH redesign | 3.299993 V | 1.394 V | -81 mV | 12.8 mV | 3.300 V | 4.1 ns |
| ss_hot, VDDH redesign | 2.969946 V | 1.261 V | -69 mV | 9.3 mV | 2.969 V | 6.9 ns |
| ss_cold, VDDH redesign | 2.969988 V | 1.296 V | -77 mV | 9.2 mV | 2.970 V | 5.2 ns |
| ss_cold_high, VDDH redesign | 3.629999 V | 1.540 V | -90 mV | 14.4 mV | 3.630 V | 3.5 ns |

The rows marked VDDH redesign are the circuit of doc/notes/testmux_thick_oxide_vddh.md. There the lowest output is ENHB and the highest is ENH during a channel change, and neither faces a device whose other terminal sits at the opposite rail, so those excursions no longer count against the thick-oxide limit.

Every shifter flipped at every corner. At ff_hot the worst thick-oxide device is now XNE of the buffer (RX at 3.6345 V, 0.5 mV inside the limit), and the shifters' own worst is 3.634 V. At ss_cold_high the low-side PMOS of XLS0 sees 3.636 V for under a nanosecond. The thick-oxide row is set at ff_hot only, so this is recorded, not judged.

On the whole circuit (stress bench at ff_hot with VCM = 0.43 V, test path on from 100 to 150 ns) the largest thick-oxide voltage is 3.6345 V on XNE of the buffer, and 3.634 V on the low-side PMOS of XLS0. GH0 and GH0B stay between -3.9 mV and 3.6308 V, ENH and ENHB between -2.3 mV and 3.6311 V. This scan covers the 1255 devices whose nets the deck saves, every device except the 1432 inside the sequencer's kit cells (see below).

## Open points

The first point below was closed by the VDDH redesign (doc/notes/testmux_thick_oxide_vddh.md), which removed XNE's floating drain, the overlapped drive and the holding pair. The stress deck's save list, the second point, now has to follow that design in turn.

- RX in pfb_testbuf floats at VDDH whenever the buffer is off, so the margin at XNE is set by how slowly ENH rises. Holding RX to VDDH with a small PMOS on ENH while the buffer is off, or placing XNE between the resistor and VDDH, would remove this sensitivity.
- The whole-circuit stress deck saves every net on a MOS terminal by name. The cascode and overlap nodes added here (X1, X2 of each shifter, N1, N3 of each overlap driver) must be added to its save list, which the stress script prints with --save-list. The list also lacks the 707 nets inside the sequencer's kit cells (and RST_N, TEST_SEL, VALID at the top), so the stress script stops on the kit-cell sequencer whatever the test mux holds.
