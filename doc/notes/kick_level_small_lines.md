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

Size XCBRO and XCBO from the line capacitance that the bench sees, so that RO and O get the same kick as F1 and F2 (1.61 V at VCM = 0.40 V). This was not simulated here. Note that even at 0.75 VCM the margin at VCM = 0.43 V is under 10 mV.
