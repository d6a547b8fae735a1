# Line estimates and boost capacitor sizes

Each kicked line is pulled to VDD and then lifted by its boost capacitor, whose bottom plate steps from VSS to VCM. The plan sizes that capacitor at three times the whole line, switch gates in their on state, every junction and the wire, for a kick of 0.75 VCM. The P1 line had been counted far short of its wire, so its kick fell to about 0.66 VCM, and the driver fix adds its own load to every line.

## Wire estimates

Branch 0's extraction gives its P1 route 125.5 fF and its P2 route 9.7 fF in all, most of it to VSS and the rest to the gate lines, the inputs and the half buses. Branches 1 to 3 have the same twelve rows a side, so pfb_slice13 and pfb_slice2 now carry the same two figures as capacitors to VSS. Their gate lines already carry 30 fF each, which covers the longest extracted gate line of branch 0 (GP4 at 29.6 fF; GP8 28.1, GP0 15.9, GP12 13.7 fF), so no gate-line capacitor was added.

pfb_top keeps only the routes between the slices and the drivers. With the four slices side by side at their 122.5 um pitch, P1 entering each at the middle of its top edge and P2 at the middle of its bottom edge, a line runs three pitches plus about 60 um to its driver, some 430 um. Branch 0's P1 route averages 0.2 fF/um over its spine and its 24 jogs, which gives 90 fF for each of P1 and P2. The R, F1, F2, RO and O estimates stay as they were until the FFT is drawn.

| Line | In the slices | In pfb_top | Whole line |
|---|---|---|---|
| P1 | 4 x 125.5 fF | 90 fF | 592 fF |
| P2 | 4 x 9.7 fF | 90 fF | 129 fF |

## Counting the line

The boost and rocheck benches reach each line's driver, switch gates and wire through 0 V probes of their own. The charge through each probe from the start of the kick to the line's top, over the line's lift, is that part's capacitance as the kick sees it, nonlinear gates and forward-biased junctions included. The driver's part holds XLU's and XLD's drains, the sense inverter, XLF and what PG and KZ take from the line. The same charge over the bottom plate's step less the lift gives the boost capacitor, which comes out within 1 % of its drawn value.

Boost and rocheck benches at tt, VCM 0.40 V (R and F2 have the same 128 um of switch and 40 fF of wire as F1, and take its size):

| Line | Switch gates | Driver | Wire | Line | Three times | Boost capacitor | Ratio | Kick at tt |
|---|---|---|---|---|---|---|---|---|
| P1 (240 um) | 363 fF | 218 fF | 592 fF | 1173 fF | 3518 fF | 48.5 um, 3538 fF | 3.02 | 0.652 VCM |
| P2 (160 um) | 239 fF | 251 fF | 129 fF | 619 fF | 1858 fF | 30.0 um, 1356 fF | 2.19 | 0.743 VCM |
| F1, R, F2 (128 um) | 192 fF | 259 fF | 40 fF | 491 fF | 1473 fF | 25.0 um, 942 fF | 1.92 | 0.732 VCM |
| O (32 um) | 54 fF | 208 fF | 20 fF | 281 fF | 844 fF | 19.0 um, 548 fF | 1.95 | 0.733 VCM |
| RO (16 um) | 30 fF | 206 fF | 20 fF | 256 fF | 768 fF | 18.0 um, 492 fF | 1.92 | 0.739 VCM |

The driver's part is the same for every line, so it dominates the small ones.

## Why most lines sit below three times

On every line but P1 the line is already above VDD when the kick starts, because XLU's channel charge and gate overlap spill onto it as PG returns to VDD, and the bottom plate starts a little below VSS. At three times their count, RO, O and F1 reached 0.81 VCM at tt, and at ff_hot with VCM 0.43 V the RO line peaked at 1.6495 V and the worst device saw 1.6557 V (rocheck with 22.6, 23.7 and 31.3 um capacitors). RO, O and F1 are trimmed to about 0.74 VCM at tt instead, R and F2 with F1, and P2 the same way, since it too starts its kick above VDD (1.203 V at tt).

P1 is the opposite case. Its 4.7 pF of line and capacitor is more than XLU brings to VDD within its pulse, so at tt the kick starts from 1.147 V, and a larger capacitor only deepens that. It keeps three times its count.

## Result

| Line | Kick, ss_cold, VCM 0.40 V | Kick, ff_hot, VCM 0.43 V | Peak, ff_hot, VCM 0.43 V | Kick time, ss_cold |
|---|---|---|---|---|
| P1 | 0.743 VCM | 0.575 VCM | 1.567 V | 0.25 ns |
| P2 | 0.784 VCM | 0.689 VCM | 1.616 V | 0.16 ns |
| F1 | 0.781 VCM | 0.673 VCM | 1.609 V | 0.14 ns |
| O | 0.777 VCM | 0.683 VCM | 1.614 V | 0.11 ns |
| RO | 0.775 VCM | 0.687 VCM | 1.616 V | 0.11 ns |

(Kick time from XKU's gate at a tenth of VDD to 95 % of the lift.) The worst thin-oxide voltage is 1.620 V on the boost bench and 1.617 V on rocheck at ff_hot with VCM 0.43 V, both at the end of P2's or F1's window. XKU is now 80 um, because with 40 um P1's 3.5 pF and the 0.1 V of gate drive left at ss_cold with VCM at 0.43 V took 0.44 ns in an earlier cut. XKD is now 60 um, because at 20 um the bottom plate rose to 0.56 V while XLU charged the line through the capacitor, the line sensed itself high too early, and it started its kick 60 mV short of VDD once the plate came back down.

The seven capacitors hold 8.75 pF in 5,810 um2, against 5.13 pF in 3,400 um2 before.

## P1 on the drawn slices

The table above was counted with the slices' P1 route at 125.5 fF each and with the sharing switches as schematic devices of several fingers. Branch 0 now carries P1 on a track beside its switch column (81.9 fF), the schematic slices are written as branch 0 is drawn, and the boost bench loads P1 and P2 with the four slices themselves. On that bench at tt the P1 line counts 966 fF (659 fF of slices, gates and wire, 216 fF of driver, 90 fF of route to the driver), so its capacitor is now 44.0 um (2.90 pF), three times the count. The boost bench then gives at least 0.197 V of overdrive (P1 at the end of its hold, and P2) at ss_cold and 0.189 V with VCM at 0.43 V, and 1.622 V on the worst device at ff_hot with VCM at 0.43 V (CI run of 2456b3d).

## Later trim

A run at the crossed corners put 1.6785 V on a P2 driver device at slow devices, 1.32 V and -40 C, with these sizes. The capacitors of P2, R, F1, F2, O and RO are now smaller, and the kick on those lines is about 0.66 VCM at tt (doc/notes/kick_level_crossed_corners.md). P1 keeps 44.0 um.
