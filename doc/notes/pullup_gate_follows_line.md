# Kicked P1 line drooping through its pull-up

P1 is a level. Its driver pulls it to VDD, kicks it by about 0.75 VCM through the boost capacitor and then holds it for 15 ns while P2, F1, F2 and the output take their turns. Nothing refreshes the line during the hold, so any current out of it lowers the overdrive of every sharing switch until the end of the frame.

## What we saw

On the tree before this change, the boost bench at ss_hot with VCM at 0.43 V (`signoff sim signoff/iwaku.toml boost --corner ss_hot --at vcm=0.43`) gave P1 a peak of 1.363 V and 1.297 V at the end of its hold, which left 0.130 V of overdrive at 0.63 V against the 0.15 V required. The overdrive rows had only run at VCM 0.40 V.

The same driver and line (29.5 um boost capacitor, 60 fF of wire) on the current boost bench, which measures the current out of the line into its driver, gave:

| Corner | VCM | P1 peak | P1 lowest in the hold | Mean current over the hold |
|---|---|---|---|---|
| ss_hot | 0.43 V | 1.363 V | 1.297 V | 9.1 uA |
| ff_hot | 0.43 V | 1.558 V | 1.407 V | 16.1 uA |

The current starts near 38 uA at ss_hot and falls as the line droops.

## Cause

XLU, the 120 um PMOS pull-up, has its well and source on VDD and its gate (PUB) at VDD once the pull-up pulse ends. When the kick lifts the line about 0.3 V above VDD, the line side becomes XLU's source and the channel conducts below threshold with VSG equal to the kick. Its drain junction is forward-biased by the same 0.3 V but carries only nanoamperes. A well on the line would stop the channel current, but it would forward-bias the VDD source by the full VDD whenever the line is low, so the well stays on VDD.

## Fix

XLU's gate is now its own node PG, which follows PUB while the line is low or pulled up and follows the line while it is kicked:

- XLT (NMOS) and XLP (PMOS) pass PUB to PG and open when the kick starts.
- XLF ties PG to the line while KGB is low, so XLU's VSG stays at zero through the kick and the hold.
- XLP's gate KZ is tied to the line by XZP during the kick and grounded by XZN otherwise. In a first cut XLP's gate was on KG, at VDD, and it leaked exactly as XLU had. The boost bench at ff_hot with VCM 0.43 V measured 17.5 uA out of P2 through it.
- The kick waits on PG itself (PUD through an inverter with a high threshold), not on PUB, so PG is back near VDD before XLF joins it to the line.

Every well stays on VDD. During the kick the PMOS drains on the line and on PG are forward-biased by the kick, at most 0.30 V at ff_hot and 0.35 V at ss_cold, for the length of the window.

The worst voltages of the devices this adds, boost bench at ff_hot with VCM 0.43 V, over both drivers:

| Device | VGS | VGD | VDS |
|---|---|---|---|
| XLT | 1.321 V | 1.620 V | 0.497 V |
| XLP | 1.341 V | 1.350 V | 0.497 V |
| XLF | 1.620 V | 1.620 V | 1.340 V |
| XZP | 1.620 V | 1.617 V | 1.348 V |
| XZN | 1.369 V | 1.617 V | 1.620 V |
| XLN1 to XLN4 | 1.374 V | 1.372 V | 1.339 V |

XLF, XZP and XZN see the kicked line against a grounded gate or source, as XLD and the sense inverter always did, so they share the line's margin to 1.65 V and add none of their own.

## Result

Boost bench on this branch, with P1's new line estimates and boost capacitor (see the note on boost capacitor sizes):

| Corner | VCM | P1 peak | P1 lowest in the hold | Overdrive at VCM + 0.2 V | Mean current over the hold |
|---|---|---|---|---|---|
| ss_hot | 0.40 V | 1.352 V | 1.349 V | 0.213 V | 0.17 uA |
| ss_hot | 0.43 V | 1.376 V | 1.372 V | 0.205 V | 0.22 uA |
| ss_cold | 0.40 V | 1.377 V | 1.374 V | 0.179 V | 0.003 uA |
| ss_cold | 0.43 V | 1.401 V | 1.398 V | 0.171 V | 0.006 uA |
| ff_hot | 0.43 V | 1.567 V | 1.552 V | 0.503 V | 3.3 uA |

What is left at ff_hot is XLU's off-state leakage at zero VSG and 125 C. The drivers' supply current with every line low and settled (vdd_idle_ua, two drivers) is 5.58 uA at ff_hot, against 4.99 uA for the old driver on the same bench, so the fix adds no static path.

The extra stages cost time. P1 reaches 90 % of its kicked level 1.56 to 1.62 ns after its enable at the slow corners, against 1.10 ns before, and the windowed lines (RO, O, F1) 1.28 to 1.38 ns after their window opens.
