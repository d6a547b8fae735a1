# Order of the kicked driver's release

At the end of a window the driver must drop the kick, release PG and KZ from the line and pull the line to VSS, in that order. Two faults of this branch's first cuts came from getting the order or the edges wrong.

## Kick charge pulled out of VCM

The pull-down XLD switched on ONB, one stage after the window closed, while XKU still held the boost capacitor's bottom plate at VCM three stages later. XLD then pulled the line down against the capacitor, and VCM supplied the capacitor's whole charge. On the boost bench at ss_cold with VCM 0.43 V, VCM fell by 30 mV when P2's window closed, and P1, which was holding, fell 15 mV with it.

XLD's gate is now LDN = NOR(ON, KG), so the pull-down waits until XKU is off. XKD drops the bottom plate first and the line follows it down to about VDD before XLD takes it to VSS. The window still releases the line at once when it opens, through ON.

## Glitches at the top of the line

XLF, XLT, XZP and XZN take their gate from KGB, and at the end of the window they see the line at its highest. In an earlier cut ON drove the top transistor of KGB's NMOS stack (24 um), and its falling edge pushed KGB 47 mV below VSS before KGB rose. At ff_hot with VCM 0.43 V, XLF then saw 1.686 V. ON now drives the foot of the stack, where its edge reaches only an inner node, and KGB rises through 4 um pull-ups, slowly enough that its edge couples little into the bottom plate, PG and KZ. On the final line sizes the worst device there sees 1.620 V on the boost bench and 1.617 V on rocheck, within 10 mV of the highest line peak (1.616 V).

## Bench operating point at ss_cold

With the driver's new nodes, the boost bench's operating point failed at ss_cold: gmin stepping failed, source stepping returned a wrong point, and the transient stopped at its first step on a node of the clock generator. The boost and rocheck benches now start their transient with uic, every node at zero. The clock generator settles within its first two cycles, well before the 10 ns from which the post script reads anything.

The later release narrows the hand-over between lines that must never overlap. The phases bench (whole circuit, two frames) gives a smallest gap of 0.032 ns at tt, 0.052 ns at ss_cold, 0.044 ns at ss_hot and 0.020 ns at ff_hot, from F2 letting go to R rising and from F1 to O, against at least 0.331 ns before. The row line_gap (at least 0) is still met at every corner, but with little to spare.
