# Kicked lines above 1.65 V at the top of the VCM range

The stress bench at ff_hot with VCM at 0.43 V, the top of its tolerance (signoff sim with --at vcm=0.43; tests/test_boost.py runs 0.40 V), finds the RO line at 1.654 V and the O line at 1.651 V. The pull-down and the sense inverter of each driver (XLD drain to source, XDL2 gate to source) see the full line voltage, so both exceed the 1.65 V limit. At VCM = 0.40 V the same lines peak at 1.642 and 1.638 V.

| Line | Peak, VCM 0.40 V | Peak, VCM 0.43 V |
|---|---|---|
| R | 1.625 V | 1.639 V |
| P1 | 1.549 V | 1.566 V |
| RO | 1.642 V | 1.654 V |
| P2 | 1.599 V | 1.614 V |
| F1 | 1.610 V | 1.625 V |
| F2 | 1.609 V | 1.624 V |
| O | 1.638 V | 1.651 V |

(VDD 1.32 V, full-scale DC input, whole circuit over its second frame.)

## Cause

The kick should lift a line by 0.75 VCM, which at ff_hot and VCM = 0.43 V already gives 1.64 V. The two smallest lines are lifted by about 0.8 VCM, against 0.73 VCM for F1 and F2. A lift of 0.8 VCM means a boost capacitor of about four times the line, so XCBRO and XCBO in pfb_top are larger than the loads of RO and O need.

## Fix

XCBRO and XCBO were sized from the kick that their lines actually get. The block bench benches/rocheck.sp drives the RO, O and F1 lines from their own drivers and clock phases, loaded by the switches of pfb_fft (8 x 2 um, 8 x 4 um and 8 x 16 um) and the wire estimates of pfb_top, and reports each line's peak kick as a share of VCM. Two sizes of each capacitor fit a kick share of the form k Cb / (Cb + Cline) with the same k = 0.875 for both lines, and an equivalent line load of about 28 um2 of capacitor for RO and 36 um2 for O. The sizes that give F1's share follow from it.

| Capacitor | Before | After |
|---|---|---|
| XCBRO | 14.5 x 14.5 um | 10.5 x 10.5 um |
| XCBO | 16.0 x 16.0 um | 11.9 x 11.9 um |

At ff_hot and VCM = 0.43 V (rocheck):

| Line | Peak before | Kick share before | Peak after | Kick share after |
|---|---|---|---|---|
| RO | 1.652 V | 0.773 | 1.621 V | 0.701 |
| O | 1.649 V | 0.767 | 1.621 V | 0.700 |
| F1 | 1.620 V | 0.698 | 1.620 V | 0.699 |

The overdrive at a 0.6 V node stays well above 0.15 V with the smaller capacitors:

| Corner | VCM | RO | O | F1 |
|---|---|---|---|---|
| ss_cold | 0.40 V | 0.243 V | 0.237 V | 0.239 V |
| ss_cold | 0.37 V | 0.228 V | 0.221 V | 0.218 V |
| ss_hot | 0.40 V | 0.219 V | 0.222 V | 0.258 V |
| ss_hot | 0.37 V | 0.215 V | 0.217 V | 0.246 V |

On the whole circuit (stress bench at ff_hot, VCM = 0.43 V, devices outside the sequencer's kit cells) RO now peaks at 1.617 V and O at 1.620 V, against 1.630 V for F1 and 1.628 V for F2. The largest thin-oxide voltage is 1.640 V, on the R line driver (R peaks at 1.640 V), so the margin of the kicked lines at the top of the VCM range is now 10 mV, set by R.
