# Crossings

The specification's ranges allow every combination of process (tt, ss, ff, sf, fs), supply (1.62 V, 1.98 V),
temperature (0 C, 70 C) and passive corner (R and C low or high together), 40 points in all, beyond the five
locked corners. `make crossings` runs the ac and testmode benches once at each point, with the resistor's
coefficient applied through temp_c, the core extracted and no mismatch (configuration
`crossings/crossings.toml`, written by `crossings/grid.py`), and writes the table below with
`crossings/table.py`. The margin is the distance of f0 inside 800 Hz to 1200 Hz, as a share of the nearer
limit.

<!-- grid table, written by crossings/table.py from make crossings; do not edit by hand -->
| point | process | VDD | temp | R, C | f0 (Hz) | margin (%) | Q | BP peak (dB) | ITEST (nA) | f0 predicted (Hz) | prediction error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v62_0c_low | tt | 1.62 V | 0 C | low | 1140.2 | 4.98 | 2.086 | 0.32 | 527.3 | 1107.3 | 2.91 |
| tt_1v62_0c_high | tt | 1.62 V | 0 C | high | 822.5 | 2.81 | 2.070 | 0.29 | 386.6 | 811.8 | 1.30 |
| tt_1v62_70c_low | tt | 1.62 V | 70 C | low | 1153.8 | 3.85 | 2.060 | 0.24 | 676.6 | 1130.9 | 1.99 |
| tt_1v62_70c_high | tt | 1.62 V | 70 C | high | 847.3 | 5.91 | 2.047 | 0.22 | 505.0 | 844.0 | 0.40 |
| tt_1v98_0c_low | tt | 1.98 V | 0 C | low | 1157.5 | 3.54 | 2.092 | 0.35 | 555.2 | 1165.8 | 0.72 |
| tt_1v98_0c_high | tt | 1.98 V | 0 C | high | 835.1 | 4.38 | 2.076 | 0.32 | 407.4 | 855.4 | 2.45 |
| tt_1v98_70c_low | tt | 1.98 V | 70 C | low | 1167.2 | 2.74 | 2.065 | 0.26 | 704.6 | 1177.7 | 0.92 |
| tt_1v98_70c_high | tt | 1.98 V | 70 C | high | 857.2 | 7.16 | 2.052 | 0.25 | 526.2 | 879.5 | 2.58 |
| ss_1v62_0c_low | ss | 1.62 V | 0 C | low | 1128.8 | 5.93 | 2.090 | 0.34 | 514.5 | 1080.3 | 4.31 |
| ss_1v62_0c_high | ss | 1.62 V | 0 C | high | 813.7 | 1.71 | 2.072 | 0.31 | 377.0 | 791.5 | 2.73 |
| ss_1v62_70c_low | ss | 1.62 V | 70 C | low | 1141.3 | 4.89 | 2.065 | 0.27 | 658.9 | 1101.2 | 3.52 |
| ss_1v62_70c_high | ss | 1.62 V | 70 C | high | 838.3 | 4.79 | 2.054 | 0.25 | 491.5 | 821.6 | 1.99 |
| ss_1v98_0c_low | ss | 1.98 V | 0 C | low | 1145.5 | 4.54 | 2.095 | 0.37 | 541.7 | 1137.4 | 0.72 |
| ss_1v98_0c_high | ss | 1.98 V | 0 C | high | 826.1 | 3.26 | 2.078 | 0.34 | 397.2 | 834.1 | 0.98 |
| ss_1v98_70c_low | ss | 1.98 V | 70 C | low | 1154.5 | 3.79 | 2.069 | 0.29 | 686.3 | 1147.1 | 0.65 |
| ss_1v98_70c_high | ss | 1.98 V | 70 C | high | 848.0 | 6.00 | 2.058 | 0.28 | 512.4 | 856.4 | 0.97 |
| ff_1v62_0c_low | ff | 1.62 V | 0 C | low | 1149.9 | 4.18 | 2.083 | 0.30 | 539.8 | 1133.4 | 1.44 |
| ff_1v62_0c_high | ff | 1.62 V | 0 C | high | 829.9 | 3.74 | 2.066 | 0.27 | 396.0 | 831.4 | 0.20 |
| ff_1v62_70c_low | ff | 1.62 V | 70 C | low | 1165.4 | 2.88 | 2.054 | 0.20 | 694.6 | 1161.0 | 0.37 |
| ff_1v62_70c_high | ff | 1.62 V | 70 C | high | 855.7 | 6.97 | 2.040 | 0.18 | 518.6 | 866.8 | 1.28 |
| ff_1v98_0c_low | ff | 1.98 V | 0 C | low | 1167.5 | 2.71 | 2.088 | 0.33 | 568.3 | 1193.2 | 2.22 |
| ff_1v98_0c_high | ff | 1.98 V | 0 C | high | 842.5 | 5.31 | 2.072 | 0.30 | 417.2 | 876.1 | 3.98 |
| ff_1v98_70c_low | ff | 1.98 V | 70 C | low | 1178.7 | 1.77 | 2.059 | 0.23 | 723.1 | 1208.7 | 2.56 |
| ff_1v98_70c_high | ff | 1.98 V | 70 C | high | 866.0 | 8.24 | 2.046 | 0.21 | 540.3 | 903.1 | 4.28 |
| sf_1v62_0c_low | sf | 1.62 V | 0 C | low | 1130.7 | 5.78 | 2.078 | 0.27 | 527.9 | 1108.4 | 1.98 |
| sf_1v62_0c_high | sf | 1.62 V | 0 C | high | 816.0 | 2.00 | 2.063 | 0.25 | 387.0 | 812.6 | 0.42 |
| sf_1v62_70c_low | sf | 1.62 V | 70 C | low | 1141.8 | 4.85 | 2.049 | 0.18 | 677.8 | 1132.8 | 0.79 |
| sf_1v62_70c_high | sf | 1.62 V | 70 C | high | 837.9 | 4.73 | 2.034 | 0.15 | 505.9 | 845.5 | 0.92 |
| sf_1v98_0c_low | sf | 1.98 V | 0 C | low | 1149.4 | 4.21 | 2.087 | 0.32 | 555.7 | 1166.8 | 1.50 |
| sf_1v98_0c_high | sf | 1.98 V | 0 C | high | 829.2 | 3.65 | 2.071 | 0.29 | 407.7 | 856.2 | 3.27 |
| sf_1v98_70c_low | sf | 1.98 V | 70 C | low | 1155.4 | 3.72 | 2.055 | 0.21 | 705.7 | 1179.6 | 2.10 |
| sf_1v98_70c_high | sf | 1.98 V | 70 C | high | 847.9 | 5.99 | 2.040 | 0.18 | 527.1 | 881.0 | 3.89 |
| fs_1v62_0c_low | fs | 1.62 V | 0 C | low | 1149.4 | 4.22 | 2.091 | 0.35 | 526.7 | 1106.0 | 3.79 |
| fs_1v62_0c_high | fs | 1.62 V | 0 C | high | 829.3 | 3.67 | 2.075 | 0.32 | 386.1 | 810.8 | 2.22 |
| fs_1v62_70c_low | fs | 1.62 V | 70 C | low | 1166.7 | 2.77 | 2.069 | 0.28 | 675.5 | 1129.0 | 3.21 |
| fs_1v62_70c_high | fs | 1.62 V | 70 C | high | 857.2 | 7.16 | 2.057 | 0.27 | 504.1 | 842.6 | 1.73 |
| fs_1v98_0c_low | fs | 1.98 V | 0 C | low | 1166.5 | 2.79 | 2.096 | 0.38 | 554.6 | 1164.6 | 0.15 |
| fs_1v98_0c_high | fs | 1.98 V | 0 C | high | 841.7 | 5.21 | 2.080 | 0.35 | 407.0 | 854.5 | 1.53 |
| fs_1v98_70c_low | fs | 1.98 V | 70 C | low | 1179.7 | 1.69 | 2.073 | 0.31 | 703.5 | 1175.8 | 0.31 |
| fs_1v98_70c_high | fs | 1.98 V | 70 C | high | 867.2 | 8.40 | 2.061 | 0.30 | 525.4 | 878.1 | 1.26 |

Least margin: 1.69 % at fs_1v98_70c_low (1179.7 Hz).
<!-- end of grid table -->

The table above was made by `make crossings` on the design of the note on f0 at the corners (attempt 7,
with each bias copy its own instance), after the last change to the core, the PTAT and the bias.

- f0 lies inside its limit at all 40 points, between 813.7 Hz (ss, 1.62 V, 0 C, high) and 1179.7 Hz (fs,
  1.98 V, 70 C, low), so the least margin is 1.69 % against the 1 % aimed for. Both extremes are locked
  corners (slow and fs_hot).
- The passive corner and the temperature set the order of the points. Process moves f0 by 1 % to 2 % at
  equal supply, temperature and passives, and the supply by 1.2 % to 1.5 %.
- Q stays between 2.034 and 2.096 and the BP peak between 0.15 dB and 0.38 dB.
- The test prediction (with C = 23.1 pF and n = 1.394 fitted at tt) misses f0 by 4.31 % at worst, at ss,
  1.62 V, 0 C with low passives, inside its 10 %.
- Only the ac and testmode benches were run over the grid. The earlier run of every bench at six
  crossings was made on the design before the locked corners sf_cold and fs_hot were added, and its figures
  no longer stand for this design.
