# Crossed corners

The locked corners pair slow devices with the low supply and fast devices with the high supply. The specification's ranges (1.08 to 1.32 V, -40 to 125 C, and passives that move apart from the transistors) also allow the crossings below. `make crossed` (signoff/iwaku_crossed.toml) runs the shortest bench of each block there, outside CI: the clock generator (clkgen), the sampler with the drawn bootstrap generator (sampler), the slices and the FFT joins (settling), the P1 and P2 drivers on the four slices (boost), the RO, O and F1 drivers (rocheck), and the test mux and buffer (testmux). A whole-circuit bench at a new corner would bind every locked row there too. The configuration sits in signoff/ with the others, and its first lines say that CI does not run it.

| Corner | Devices | VDD | VDDH | Temperature | Passives |
|---|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | 3.63 V | -40 C | wcs |
| ff_hot_low | ff | 1.08 V | 2.97 V | 125 C | bcs |
| ss_bcs | ss | 1.08 V | 2.97 V | 125 C | bcs |
| ff_wcs | ff | 1.32 V | 3.63 V | -40 C | wcs |
| sf | sf | 1.2 V | 3.3 V | 27 C | typical |
| fs | fs | 1.2 V | 3.3 V | 27 C | typical |

## Results

From one run of `signoff run signoff/iwaku_crossed.toml -j 6` (the command of `make crossed`), made with the cells of commit fe2e0c4. It ended SIGNOFF PASS, and its spec check took 489 s. A run of the same benches before the last edit to pfb_boostdrv took 51 CPU minutes. The sampler bench simulates the drawn bootstrap generator and branch 0 as extracted by Magic. The other benches are schematic. Rows marked VCM 0.43 V run with VCM at the top of its range.

| Row | Limit | ss_cold_high | ff_hot_low | ss_bcs | ff_wcs | sf | fs |
|---|---|---|---|---|---|---|---|
| sfdr_crossed (dB) | at least 62 | 88.28 | 86.21 | 78.04 | 91.02 | 83.00 | 86.09 |
| clock_gap_min_crossed (ns) | at least 0.3 | 0.413 | 0.385 | 0.474 | 0.367 | 0.414 | 0.388 |
| clock_gap_max_crossed (ns) | at most 0.6 | 0.423 | 0.391 | 0.485 | 0.370 | 0.419 | 0.396 |
| bootstrap_stress_crossed (V) | at most 1.65 | 1.469 | | | 1.476 | 1.340 | 1.334 |
| settling_bridge_crossed (%) | at most 0.1 | 0.0185 | 0.0120 | 0.0128 | 0.0166 | | |
| settling_join_crossed (%) | at most 0.1 | 0.0136 | 0.0076 | 0.0080 | 0.0121 | | |
| overdrive_crossed (V) | at least 0.15 | | 0.3031 | 0.2150 | | 0.3225 | 0.3747 |
| overdrive_vcm_high_crossed (V), VCM 0.43 V | at least 0.15 | | 0.2877 | 0.2003 | | 0.3087 | 0.3606 |
| driver_vgs_crossed (V), VCM 0.43 V | at most 1.65 | 1.6427 | | | 1.6214 | | |
| driver_vgd_crossed (V), VCM 0.43 V | at most 1.65 | 1.6431 | | | 1.6217 | | |
| driver_vds_crossed (V), VCM 0.43 V | at most 1.65 | 1.6429 | | | 1.6216 | | |
| small_lines_overdrive_crossed (V) | at least 0.15 | | 0.2750 | 0.1992 | | 0.3083 | 0.3434 |
| small_lines_overdrive_vcm_high_crossed (V), VCM 0.43 V | at least 0.15 | | 0.2588 | 0.1832 | | 0.2933 | 0.3336 |
| small_lines_vgs_crossed (V), VCM 0.43 V | at most 1.65 | 1.6329 | | | 1.6149 | | |
| small_lines_vds_crossed (V), VCM 0.43 V | at most 1.65 | 1.6322 | | | 1.6149 | | |
| testmux_flips_crossed | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| testmux_gate_level_crossed (mV) | at most 100 | 0.23 | 0.64 | 0.52 | 0.19 | 0.50 | 0.20 |
| testmux_thick_oxide_crossed (V) | at most 3.63 | 3.629983 | | | 3.629988 | | |
| testmux_thin_oxide_crossed (V) | at most 1.65 | 1.5399 | | | 1.5211 | | |

An empty cell is a corner that the row does not run at. The configuration gives the reason. Every block kept working at every crossing.

## What failed, and the mends

The first run on the tree of 8dbc126, with the same rows, failed at two places. (Its test-mux gate-level row went unread, because the crossed configuration's testmux bench lacked the main configuration's as_printed key; the key is there now.) Both cells were mended, and each case stays a row above.

- The kicked lines at ss_cold_high and ff_wcs (1.32 V and -40 C). The worst driver device saw 1.6785 V and the worst small-line device 1.6746 V, both at ss_cold_high with VCM at 0.43 V. The kick share is highest where the devices are slow and cold. ON's falling edge also pulled the kick stage's KGB 27 mV below VSS under a kicked line. The kick stage now takes a copy of ON that falls 20 ps later, and six boost capacitors are smaller (doc/notes/kick_level_crossed_corners.md). P1's stress margin at ss_cold_high is the smallest left, 7 mV.
- The test buffer's XPO at ff_wcs saw 3.630001 V, 1.3 uV above VDDH. REF is parked at VDDH through XPO, and it sat 16 uV above VDDH because the cascode midpoints creep up once the buffer is off. XPO is now 8 um (doc/notes/testbuf_ref_park.md). The row passes by 12 uV, because ENH sits above VSS, and the residue has not been removed.

The thin-oxide rows are held to 1.65 V, which the process specification gives at 125 C. We have not found its limit at -40 C.
