# Test mux and buffer: thick oxide held to VDDH

Every thick-oxide device of pfb_testmux and pfb_testbuf now stays at or below VDDH between any two terminals, at every select and enable edge and at all four corners. The two thick-oxide rows are back at VDDH (3.63 V at ff_hot) with no allowance for pickup.

## Design

The rule we design to is simple. A node that a device holds at one rail must never have a device to the other rail whose other terminal it can be kicked past. Where a node has to face the opposite rail, a cascode or a resistor carrying current keeps a margin, and where two rail-held nodes face each other, they are released in an order that moves them inwards first.

Level shifters (pfb_testmux_shift, one for each mux gate and one for ENH):

- OUT is pulled up by a 1:4 PMOS mirror whose reference (20 to 60 uA) flows only while IN is high, so no shifter draws current from VDDH while the test path is off. A cross-coupled pair is no longer used.
- Every thick-oxide device is under a cascode with its gate on VDD. The mirror output and the OUTB pull-up sit above a PMOS cascode, the pull-downs below an NMOS cascode.
- OUT is held low through its cascode (XCD), whose source is the driver output SRC. A rising SRC lifts OUT and then lets it go, so OUT never starts an edge with a dip below VSS.

Enable path (pfb_testmux):

- ENS, the source of the enable shifter's pull-down, is lifted by an NMOS follower whose gate is the TEST_EN pin, before its own pull-down (gate EN2) lets go. Any gate-driven node first moves against its final direction, by the gate-drain coupling of its driver, and a follower on the pin is the only start we found whose first move is upward.
- The select NANDs take a delayed enable (TEND, 1.6 ns late at ff_hot, 3 ns at ss_hot). ENH is at 0.5 V or more when a mux gate first moves, at every corner.
- The overlapped drive, the cross-coupled NMOS pair, the 200 fF output capacitors and the 600 fF capacitor on ENH are gone.

Test buffer (pfb_testbuf), off state:

- TOUTP and TOUTN are parked at VDDH (10 um PMOS on ENH). REF is parked at TOUTP and SP, SN at their own outputs, so the mirrors, the follower stages and the outputs all sit at the same level. TOUT no longer floats when the buffer is off.
- The reference switch (XNE) and the drain cuts (XNDP, XNDN) sit under NMOS cascodes with their gates on REF. Their drains park 0.69 to 0.90 V below VDDH when off, and the cascodes keep at least 1.3 V of VGS when on.
- A resistor under each switch keeps its VGS below ENH by the current it carries (57 mV or more at XNE). The output follower now drains into DP and DN with the input follower, so the cut carries both and its resistor never sees less than the input follower's 20 uA.

## Cause

The old rows allowed 3.635 V. On the testmux bench at ff_hot 28 thick-oxide devices went above 3.63 V:

| Device | Pair | Old figure | Mechanism |
|---|---|---|---|
| XNE (buffer) | VDS | 3.6344 V | RX floated at VDDH and ENH's edge lifted it through the gate-drain capacitance |
| XP1, XP2 of XLS0 to XLS3 | VGS, VDS | 3.6340 V | the low output dipped below VSS as the other output fell |
| XPO, XPSP, XPSN (buffer) | VGS | 3.6323 V | ENH dipped 2.3 mV at the start of its rise |
| XNDP, XNDN (buffer) | VDS | 3.6324 V | DP parked at VDDH and was lifted by ENH |
| XSFP, XSFN (buffer) | VGD | 3.6322 V | SP parked at VDDH, drain on VSS, lifted by the mux gate's edge |
| XH1, XH2 of every shifter | VGD, VDS | 3.6307 V | the holding pair faces both rails |

All of them are the same fault: a node parked at one rail by a device, with another device from it to the other rail, and an edge that couples into it before anything pulls it inwards. A stronger hold or a slower edge only shrinks such a residue. The rule above removes it.

## What did not work

These were tried on throw-away copies of the bench deck, so only the outcome is kept here.

- A PMOS-cascoded latch (cross-coupled PMOS on the nodes above the cascodes) stalled with both nodes near 2.3 V, because those nodes only fall to VDD plus a threshold, and it was far too slow at ss_cold. The mirror replaced it.
- Releasing the buffer's parks from an RC-delayed copy of ENH still lifted SP above VDDH, since an RC has no dead time and the park starts to let go with ENH's first millivolts.
- With SP parked at VDDH directly, the 5 pF on TOUT charging up after power-up pulled SP tens of millivolts above VDDH through the output follower. SP and REF are now parked at TOUT for that reason.
- Releasing ENH by its pull-down's gate, or through a source driven by an inverter, still dipped ENH below VSS at every enable.

## Results

Testmux bench (benches/testmux.sp), run with `signoff sim signoff/iwaku.toml testmux --corner CORNER` on this tree. The margin column is the largest voltage on any pair that is not two nodes parked at opposite rails, below VDDH.

| Corner | VDDH | thick_max_v | Device | Margin elsewhere | thin_max_v | Flips | Gate shortfall | Slowest switch |
|---|---|---|---|---|---|---|---|---|
| ff_hot | 3.63 V | 3.629979 V | XPO VGD, off | 70 mV (XNE VGS) | 1.4792 V | 0 | 0.68 mV | 3.7 ns |
| tt | 3.30 V | 3.299993 V | XPO VGD, off | 61 mV (XNE VGS) | 1.3940 V | 0 | 0.35 mV | 4.1 ns |
| ss_hot | 2.97 V | 2.969946 V | XPO VGD, off | 49 mV (XNE VGS) | 1.2605 V | 0 | 0.97 mV | 6.9 ns |
| ss_cold | 2.97 V | 2.969988 V | XPO VGD, off | 54 mV (XNE VGS) | 1.2961 V | 0 | 0.18 mV | 5.2 ns |
| ss_cold at 1.32 V and 3.63 V | 3.63 V | 3.629999 V | XPO VGD, off | | 1.5399 V | 0 | 0.26 mV | 3.5 ns |

The largest figure at every corner belongs to a park in the off state (REF at VDDH through TOUTP, ENH at VSS), which is VDDH less the leakage offsets of two tied nodes. ENH never goes below its off level after an enable edge. The test mux used to take 14 to 30 ns for a channel change and now takes 4 to 7 ns.

At 144 ns of the bench (channel 2 selected, MUXP - MUXN = 0.4 V) the buffer's gain is 0.965 at ff_hot and tt, 0.912 at ss_hot and 0.843 at ss_cold, with TOUTP at 2.62, 2.74, 2.60 and 2.77 V. The previous circuit read 0.961 at tt on the same bench (TOUTP at 2.77 V), and its output was still settling from 0 V at that point. At ss_cold the output mirror has about 0.2 V left below VDDH, which limits the gain as before.

The power bench at tt (`signoff sim signoff/iwaku.toml power --corner tt`) reads 1.824 mW with the test buffer off, of which VDDH supplies 0.19 uW, about 56 nA of leakage and of the mirror diodes' decay. While the test path is on, each active shifter draws its reference current from VDDH as well.

## Open points

- The whole-circuit stress deck saves its nets by name. It must drop the nets of the overlapped drive and the old shifters (ENSB, SL0B to SL3B, X2 of each shifter, A, N1, N3 of each overlap cell) and add TEND, EN1, EN2, G, Q, QB and XR of each shifter, and RM, RS, DMP, DMN, DSP, DSN of the buffer. Until then the stress row cannot be read.
- The gate-level row is printed in millivolts and now reads well under 1 mV, so the sign-off tool takes it for a value in volts and reports it as not measured.
