# Test-mode readings carried part of the previous frame

The test-mode window leaned: taps read in the first half of the sequence came out high and those in the second half low (at tt, taps 1 to 5 up to 0.34 unit high and taps 7 to 11 up to 0.39 unit low), and the predicted side-lobe stayed at 49.9 to 52.6 dB against the project's 55 dB. We first suspected the P2 bridge, but the settling bench shows it within 0.003 %.

## Cause

A testmode deck that reads the select sequence zero, 3, 9, 9, 3, zero at tt (kit-cell sequencer, old buffer) gave these X0 readings:

| Frame | Select | X0 (mV) |
|---|---|---|
| 0 | zero | -0.000 |
| 1 | 3 | 26.831 |
| 2 | 9 | 25.769 |
| 3 | 9 | 25.807 |
| 4 | 3 | 25.835 |
| 5 | zero | -0.998 |

The same tap read 1.0 mV lower after a full-scale frame than after a zero frame, and the zero frame after tap 3 read -1.0 mV. Every reading held about -3.9 % of the one before it. Read in the order 0 to 12, that makes the rising half of the window read high and the falling half low, which is the lean.

The memory sits on the selected output itself. With X0 saved through a frame, OUT0 kept rising for 30 ns after O had opened (24.35 mV when O opened, 26.86 mV at the end of the VALID window), and after RO had reset it to VCM it fell to -1.3 mV before the next O. The test buffer's PMOS follower (20 um) has its gate on the mux node and its source on TOUT, which carries the tester's 5 pF and settles in about 10 ns. While TOUT moves from the last frame's level to the new one, its 30 fF or so of gate-source capacitance pumps charge onto the floating output (200 fF load), by Cgs/C times the change of TOUT. What O leaves on the output is right, but what the tester reads afterwards depends on where TOUT started.

## Fix

A small input follower now sits between the mux and the output follower in each side of pfb_testbuf (thick-oxide PMOS, 2 um, 20 uA from the same mirror). Its own output carries only the large follower's gate, about 50 fF, and settles in a fraction of a phase, so its gate charge is the same at every opening of O and only a fixed gain remains, which the tester's normalization removes. In the off state the new stage's wells are held at VDDH by a 1 um PMOS on ENH, because left floating they were kicked to -0.57 V (4.2 V across the stage's current source at ff_hot in the testmux bench). A 1 um NMOS on ENH also cuts each follower's drain from VSS. Without it the held well fed the follower, whose gate sits near VCM while the mux is off, and the CI run of 60afb12 read 2.82 mW for the power row. With the cut, the power bench alone reads 1.82 mW. TOUT now sits one more VSG above the output, 2.59 V at tt against 1.51 V before (same decks).

With the new buffer, the same select sequence (event-driven sequencer) reads X0 as 0.000, 24.846, 24.828, 24.824, 24.852 and 0.007 mV, and TOUT leaves 0.16 % of a frame in the next one, because the output follower is still settling on 5 pF when the reading is taken. The testmux bench passes its rows at tt, ss_cold and ff_hot with the new stage (thick oxide 3.634 V at ff_hot).

Over the 14 frames of the testmode bench (all four corners, run alone on this tree), the coefficient error went from 0.68 to 1.24 % to 0.36 to 0.96 %, and the predicted side-lobe from 49.9 to 52.6 dB to 51.9 to 52.8 dB. The slow corners still leaned the other way, which doc/notes/unit_clearing_residue.md follows up.

The off state described here was later rebuilt so that no thick-oxide device sees more than VDDH: the buffer now parks its outputs at VDDH and its inner nodes at the outputs, and its switches sit under cascodes (doc/notes/testmux_thick_oxide_vddh.md).
