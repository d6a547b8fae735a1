# Level shifter outputs below ground in the test mux

At ff_hot (VDDH = 3.63 V) every level shifter in pfb_testmux that switches drives one of its outputs below ground. In the stress bench the ENHB output of XLSE reaches -0.43 V 0.26 ns after TEST_EN falls, so XLSE.XP1 sees 4.06 V drain to source and XLSE.XP2 4.06 V gate to source. XLS0 (channel 0 selected) reaches 4.04 V. The rising edge of TEST_EN gives 3.96 V on the opposite output. Thick-oxide devices may see at most VDDH.

## Cause

When IN falls, XN1 lets go of OUTB while XP1 is still off, so OUTB floats at 0 V. XN2 then pulls OUT down by 3.6 V, and the gate-drain capacitance of XP1 and of XP2 (whose gate is OUTB) carries this step onto the floating OUTB until XP1 turns on. The same happens to OUT on the rising edge.

## What was tried

Capacitance on both outputs of pfb_testmux_shift, with the test mux and buffer alone at ff_hot (TEST_EN through 50 ohm with 100 ps edges, outputs of the bank at 0.2 and 0.6 V, buffer loaded with 5 pF):

| Added on OUT and OUTB | Lowest output | Worst thick-oxide voltage |
|---|---|---|
| none | -0.43 V | 4.06 V |
| 10 fF | | 3.90 V |
| 25 fF | | 3.79 V |
| 50 fF | | 3.73 V |
| 100 fF | -0.05 V | 3.68 V |

Capacitance alone is not a fix. Note that in steady state the PMOS on the low side of every shifter already sees exactly VDDH (3.6302 V measured between edges), so any undershoot at all breaks the limit as written. Two ways out, neither simulated here:

- Keep the low output driven until the other one has fallen, for example by releasing XN1 from a delayed copy of IN, so that no output floats while the pair switches.
- Give the thick-oxide rule a stated allowance for short undershoot. tests/test_boost.py allows only 5 mV, for coupling onto a node held at a rail.
