# Kicked lines above 1.65 V at the high supply and -40 C

The first run of the line-driver benches at the crossed corners (signoff/iwaku_crossed.toml, tree of 8dbc126, boost and rocheck benches with VCM at 0.43 V, schematic) failed its thin-oxide rows at ss_cold_high (slow devices, 1.32 V, -40 C) and ff_wcs (fast devices, 1.32 V, -40 C):

| Row | ss_cold_high | ff_wcs | Worst device |
|---|---|---|---|
| driver_vgs_crossed | 1.6785 V | 1.6618 V | XLF and XZP of the P2 driver |
| driver_vgd_crossed | 1.6774 V | 1.6611 V | XLT of the P2 driver |
| driver_vds_crossed | 1.6639 V | 1.6554 V | XZN of the P2 driver |
| small_lines_vgs_crossed | 1.6746 V | 1.6563 V | F1 and RO drivers |
| small_lines_vds_crossed | 1.6655 V | 1.6518 V | RO driver |

The locked corners pair the high supply with 125 C only, where the same devices saw 1.622 V.

## Cause

Three effects added up.

- The kick share is highest when the devices are slow and cold. The switch gates are then least inverted and count for less of the line. P2 took 0.768 VCM at ss_cold_high and 0.689 VCM at ff_hot. The lines were trimmed to 0.74 VCM at tt (doc/notes/boost_capacitor_sizes.md), so at 1.32 V and -40 C the P2 line held 1.650 V for its whole window.
- At the end of a window ON fell at the foot of the KG stack. While DL and PUD still held KY, KX and KGB together, XKA3's channel and overlap charge pulled KGB 27 mV below VSS. The line was still kicked then, so XLF, XZP and XLT saw the line plus 27 mV.
- As KGB then rose, it lifted PG and KZ 14 mV above the line through the gate-drain capacitance of XLT, XLF, XZP and XZN. The line rose 6 mV with them before XKD pulled the bottom plate down.

The supply range passes straight into the kicked level. For each line, the margin on the stress row and the margin on the overdrive row at ss_cold (1.08 V, -40 C, VCM 0.43 V) add up to a fixed sum, and lowering the kick moves millivolts from one to the other. Before the fix, that sum was 25 mV for P2, 25 mV for the small lines and 30 mV for P1. The end-of-window transients took the rest.

## Fix

- **XKA3 takes ONS, a copy of ON from its own inverter (pfb_boostdrv).** XOS1 and XOS2 make ONS from ONB. ONS falls about 20 ps after ON, so XKA1 is already pulling KGB up when XKA3 lets go. At ss_cold_high with VCM at 0.43 V, KGB now dips 8 mV instead of 27 mV. ONS rises with ON, so the kick is not delayed. A 1 um XOS2 made ONS slower still and KGB dipped only 5 mV, but the lines let go later. The phases bench's gap between lines that must never overlap then fell from 19 ps to 3 ps at ff_hot, so XOS2 is 2 um (19 ps at ff_hot, 29 ps at tt, 74 ps at ss_hot, from `signoff sim` runs of the phases bench at its reltol of 1e-2, which moves the gap by tens of ps).
- **The boost capacitors of P2, R, F1, F2, O and RO are trimmed** so that each line's kicked level sits about midway between the two rows:

| Line | Before | Now | Kick at tt, VCM 0.40 V |
|---|---|---|---|
| P2 | 30.0 um | 24.5 um (905 fF) | 0.663 VCM |
| R, F1, F2 | 25.0 um | 20.5 um (634 fF) | 0.644 VCM (F1) |
| O | 19.0 um | 15.8 um (379 fF) | 0.664 VCM |
| RO | 18.0 um | 15.0 um (343 fF) | 0.669 VCM |
| P1 | 44.0 um | 44.0 um (2.91 pF) | 0.710 VCM |

(Capacitance and kick from the boost and rocheck benches at tt, `signoff sim` on the tree of 42c2ab7, schematic.)

P1 keeps its capacitor. Its line and capacitor hold more charge than XLU supplies within its pulse, so the kick starts short of VDD, and a smaller capacitor starts it higher. At 38.5 um its peak at ss_cold_high moved by 1 mV while its overdrive at ss_cold fell by 10 mV. Once ONS had cut the undershoot, P1 met its stress row as it stands.

Two other cures were tried on the boost bench at ss_cold_high and dropped: a 16 um XKA1, and a PMOS from VDD onto KY with its gate on ON. Both raised KGB faster at the end of the window. The faster edge lifted PG and KZ further, to 1.684 and 1.697 V on the worst device.

## Result

The crossed-corner run of this tree (doc/crossed_corners.md, schematic) reads 1.6431 V on the worst line-driver device and 1.6329 V on the small lines at ss_cold_high with VCM at 0.43 V. The worst devices are XPD1, XPD2 and XZN of the P1 driver. The P1 line peaks at 1.6345 V, and the lift that remains takes PG and KZ 8 mV above it. The lowest overdrive at the crossed corners is 0.2003 V on P1 and P2 and 0.1832 V on the small lines, both at ss_bcs with VCM at 0.43 V. At the locked corners, the clean-clone CI run of 42c2ab7 reads (schematic drivers, pfb_slice0 extracted on the boost bench):

| Bench | Overdrive, ss_cold, VCM 0.43 V | Overdrive, ss_hot, VCM 0.43 V | Worst device, ff_hot, VCM 0.43 V |
|---|---|---|---|
| boost (P1, P2) | 0.1725 V (was 0.1892 V) | 0.2182 V | 1.5995 V (was 1.622 V) |
| rocheck (RO, O, F1) | 0.1674 V (was 0.1998 V) | 0.2063 V | 1.582 V |

The figures in brackets are from `signoff sim` runs of 8dbc126, and 1.622 V from the CI run of 2456b3d.

The kick is now about 0.66 VCM at tt on the trimmed lines, against the plan's 0.75 VCM. This changes the plan's Headroom section on the strength of simulation. Three times the line, or a kick of 0.75 VCM, would put P2 at 1.65 V at 1.32 V and -40 C.

The thin-oxide limit is held at 1.65 V at -40 C too. The process specification gives that limit at 125 C, and we have not found a figure for -40 C.
