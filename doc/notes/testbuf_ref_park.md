# Test buffer: REF parked above VDDH once the buffer is off

The first crossed-corner run of the testmux bench (signoff/iwaku_crossed.toml, tree of 8dbc126) read 3.630001 V on XPO of pfb_testbuf at ff_wcs (fast devices, 3.63 V VDDH, -40 C, worst-case passives). The row allows VDDH itself, 3.63 V, with no allowance for pickup (doc/notes/testmux_thick_oxide_vddh.md). XPO parks REF at TOUTP while ENH is low, so its gate-drain voltage is VDDH by design, and any residue above VDDH on REF shows up on XPO.

## Cause

At ff_wcs REF sat 16 uV above VDDH from about 20 ns after the buffer was turned off. Zero-volt probes on each device at REF (a copy of the cell, run with the bench at ff_wcs and again with reltol at 1e-4, which gave the same reading) showed 3.6 nA out of the gate of each drain-cut cascode XNCP and XNCN, and 0.9 nA out of the gate of XNC, into REF. About 2.4 nA of that left through XRB, and 5.8 nA left through XPO, whose 1 um channel has about 2.8 kOhm. The cascodes' midpoints RM, DMP and DMN creep up once the buffer is off (2.767 V at 160 ns, 2.791 V at 174 ns, 2.803 V at 189 ns at ff_wcs). The cascodes' gate capacitance carries that slope onto REF. ENH sat 14 to 20 uV above VSS, so XPO saw 3.630001 V.

## Fix

XPO is now 8 um (two fingers). Through its lower resistance the same current leaves REF 0.6 uV above VDDH. The testmux bench then reads 3.629988 V at ff_wcs and 3.629959 V at ff_hot (signoff sim runs of this tree, schematic). In the buffer's on state XPO is off, and its larger drain adds a few femtofarads to REF.

This is a stronger hold, and it only shrinks the residue: REF still sits 0.6 uV above VDDH and relies on ENH sitting above VSS. A park that cannot exceed VDDH would need the midpoints held still when the buffer is off, and that has not been built.
