# Crossed corners

The locked corners pair slow devices with the low supply and fast devices with the high supply. The specification's ranges (1.08 to 1.32 V, -40 to 125 C, and passives that move apart from the transistors) also allow the crossings below. We run every block bench and the project's own rows there with `make crossed` (signoff/iwaku_crossed.toml), outside CI, because a whole-circuit bench at a new corner would bind every locked row there too.

| Corner | Devices | VDD | VDDH | Temperature | Passives |
|---|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | 3.63 V | -40 C | wcs |
| ff_hot_low | ff | 1.08 V | 2.97 V | 125 C | bcs |
| ss_bcs | ss | 1.08 V | 2.97 V | 125 C | bcs |
| ff_wcs | ff | 1.32 V | 3.63 V | -40 C | wcs |
| sf | sf | 1.2 V | 3.3 V | 27 C | typical |
| fs | fs | 1.2 V | 3.3 V | 27 C | typical |

## Results

From one `make crossed` run (signoff run signoff/iwaku_crossed.toml, SIGNOFF OPEN with the three driver rows below open in signoff/pending), made with the cells of commit c16c4d7, after the reset switches of pfb_fft grew to 8 um (doc/notes/unit_clearing_residue.md). The sampler bench simulates the drawn bootstrap generator and branch 0 as extracted by Magic; the other benches are schematic. Of the figures of the run before the reset switches grew, only the settling bench's moved, by at most 0.0002 %.

| Row | Limit | ss_cold_high | ff_hot_low | ss_bcs | ff_wcs | sf | fs |
|---|---|---|---|---|---|---|---|
| sfdr_crossed (dB) | at least 62 | 86.77 | 87.52 | 78.25 | 90.94 | 84.01 | 86.64 |
| clock_gap_min_crossed (ns) | at least 0.3 | 0.412 | 0.385 | 0.474 | 0.366 | 0.412 | 0.387 |
| clock_gap_max_crossed (ns) | at most 0.6 | 0.422 | 0.389 | 0.485 | 0.370 | 0.418 | 0.395 |
| bootstrap_stress_crossed (V) | at most 1.65 | 1.469 | | | 1.475 | 1.340 | 1.334 |
| settling_bridge_crossed (%) | at most 0.1 | 0.0013 | 0.0078 | 0.0053 | 0.0055 | | |
| settling_join_crossed (%) | at most 0.1 | 0.0010 | 0.0007 | 0.0028 | 0.0003 | | |
| overdrive_crossed (V) | at least 0.15 | | 0.150 | 0.158 | | 0.261 | 0.352 |
| driver_vgs_crossed (V) | at most 1.65 | **1.651** | | | 1.618 | | |
| driver_vgd_crossed (V) | at most 1.65 | **1.666** | | | 1.618 | | |
| driver_vds_crossed (V) | at most 1.65 | **1.651** | | | 1.618 | | |

An empty cell is a corner that the row does not run at, with the reason in the configuration. Every block kept working at every crossing.

## Misses

- The P1 and P2 drivers reach 1.666 V gate to drain at ss_cold_high (slow devices at the high supply and -40 C), above the 1.65 V that the process specification sets at 125 C, against 1.590 V at ff_hot. Why the cold slow corner kicks higher than the hot fast one was not looked into in this run. We have not found the process specification's thin-oxide limit at -40 C either, so the row is held to the 125 C figure and stays open in signoff/pending.
- The kicked overdrive at ff_hot_low (fast devices at 1.08 V and 125 C) is 0.1501 V, met with no margin. Fast devices at 125 C have a low threshold, but the kick is smallest at the low supply.
