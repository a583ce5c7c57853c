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

Every row over the grid, as signoff judged it:

| Bench | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| ac | BP centre frequency, 1.0 kHz +-20% | at least 800, at most 1200 | 813.65 | Hz | ss_1v62_0c_high | 813.65 | 1179.7 | met on the schematic |
| ac | BP quality factor, 2.0 +-20% | at least 1.6, at most 2.4 | 2.0963 |  | fs_1v98_0c_low | 2.0344 | 2.0963 | met on the schematic |
| ac | BP peak gain, 0 +-1.5 dB | at least -1.5, at most 1.5 | 0.37912 | dB | fs_1v98_0c_low | 0.14842 | 0.37912 | met on the schematic (stretch) |
| ac | DC drawn by the bench source from the input node, share of I_O (the log device carries I_O) | at most 1 | 8.5214e-06 | % | fs_1v62_0c_high | 8.4181e-08 | 8.5214e-06 | met on the schematic |
| ac | LP and HP levels and phases below, at and above f0 that miss their shape (count) | at most 0 | 0 |  | tt_1v62_0c_low | 0 | 0 | met on the schematic |
| ac | LP gain at f0/10 | at least -1.5, at most 1.5 | -0.24565 | dB | sf_1v62_70c_low | -0.24565 | -0.15247 | met on the schematic |
| ac | HP gain at 10 f0 | at least -1.5, at most 1.5 | 1.4087 | dB | sf_1v62_0c_low | 0.7733 | 1.4087 | met on the schematic |
| ac | HP rejection at f0/10 (ideal -40 dB) | at most -26 | -30.502 | dB | sf_1v62_70c_low | -32.917 | -30.502 | met on the schematic |
| ac | LP rejection at 10 f0 (ideal -40 dB) | at most -26 | -40.646 | dB | sf_1v62_70c_low | -41.378 | -40.646 | met on the schematic |
| ac | HP output DC current over I_O | at least 1.5 | 2.0725 |  | sf_1v62_0c_high | 2.0725 | 2.0884 | met on the schematic |
| thd | THD at the BP output, modulation index 0.5 at f0 | at most 1 | 0.42676 | % | fs_1v98_70c_high | 0.2886 | 0.42676 | met on the schematic |
| thd | least output current over its DC part, any output, at modulation index 0.5 and f0 | at least 0.2 | 0.46523 |  | ss_1v62_0c_low | 0.46523 | 0.49726 | met on the schematic |
| testmode | f0 predicted from the test current with nominal C and n, error against the measured f0 (magnitude) | at most 10 | 4.3098 | % | ss_1v62_0c_low | 0.15302 | 4.3098 | met on the schematic |
| testmode | f0 shift when TEST_EN is asserted (magnitude) | at most 0.5 | 5.3253e-06 | % | fs_1v62_70c_high | 6.3645e-10 | 5.3253e-06 | met on the schematic |
| idd | supply current, test mode off, input signal excluded | at most 300 | 278.06 | nA | ff_1v98_70c_low | 153.86 | 278.06 | met on the schematic |
| startup | PTAT bias start-up time after a supply ramp | at most 5 | 0.34771 | ms | ss_1v62_70c_high | 0.24975 | 0.34771 | met on the schematic |
| startup | both states within 5 mV of their final value after the supply ramp ends, at every corner | at most 5 | 2.7864 | ms | sf_1v62_0c_high | 0.86184 | 2.7864 | met on the schematic |
| loop | phase margin of the worst local feedback loop (source-node followers, input compressor) | at least 45 | 64.639 | deg | ff_1v62_70c_low | 64.639 | 69.437 | met on the schematic |
| function | whole channel from a supply ramp, 1 kHz tone at modulation index 0.25, BP output gain | at least -2, at most 2 | -2.1227 | dB | ss_1v62_0c_high | -2.1227 | -0.64505 | missed on the schematic |
| function | whole channel from a supply ramp, 1 kHz tone at modulation index 0.25, BP output gain | at least -6, at most 3 | -0.64505 | dB | ss_1v62_0c_low | -2.1227 | -0.64505 | met on the schematic |
| core_block | no row judges this bench | | | | | | | |
| log_in_block | no row judges this bench | | | | | | | |
| ptat_block | PTAT resistor R(temp_c)/R(25 C) against the kit's own coefficient at the simulator's temperature | at most 1 | 0.0023294 | % | ss_1v62_70c_high | 0.0011451 | 0.0023294 | met on the schematic |
<!-- end of grid table -->

The tables above were made by `make crossings` on the design of the note on f0 at the corners (attempt 7,
with each bias copy its own instance), after the last change to the core, the PTAT and the bias. Every
bench ran at every point except dr, which takes about 20 minutes a point on one core and is judged at the
five locked corners only (the sign-off run).

- f0 lies inside its limit at all 40 points, between 813.7 Hz (ss, 1.62 V, 0 C, high) and 1179.7 Hz (fs,
  1.98 V, 70 C, low), so the least margin is 1.69 % against the 1 % aimed for. Both extremes are locked
  corners (slow and fs_hot).
- The passive corner and the temperature set the order of the points. Process moves f0 by 1 % to 2 % at
  equal supply, temperature and passives, and the supply by 1.2 % to 1.5 %.
- Q stays between 2.034 and 2.096 and the BP peak between 0.15 dB and 0.38 dB.
- The test prediction (with C = 23.1 pF and n = 1.394 fitted at tt) misses f0 by 4.31 % at worst, at ss,
  1.62 V, 0 C with low passives, inside its 10 %.
- Every other row is met at every point where it was measured. The supply current reaches 278.1 nA at ff,
  1.98 V, 70 C with low passives, under the 300 nA that the specification sets at tt.
- The function bench first stalled at sf, 1.98 V, 70 C with low passives. Its transient from the supply
  ramp was still running after 24 minutes, where the other 39 points took 1.5 to 3 minutes, and the run
  was ended there. A copy of the same deck reached 150 us in 25 s, but copies run to 50 us and to 1 ms did
  not finish within several minutes, which pointed to the simulator's time steps early in the ramp. With
  the startup bench's step limit of 10 us in place of 5 us the copy finished in 52 s, so the function bench
  now takes 10 us, and its 40 points were run again (the function rows above). Its BP gain lies between
  -2.12 dB (ss, 1.62 V, 0 C, high) and -0.65 dB (ss, 1.62 V, 0 C, low), inside the -6 dB to 3 dB of the
  function row. The function_tt row, which the specification sets at tt alone, reads as missed at two
  points because a grid run judges every row at every point.
