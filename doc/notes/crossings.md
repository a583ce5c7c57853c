# Crossings

The specification's ranges allow every combination of process (tt, ss, ff, sf, fs), supply (1.62 V, 1.98 V),
temperature (0 C, 70 C) and passive corner (R and C low or high together), 40 points in all, beyond the five
locked corners. `make crossings` runs every bench but dr once at each point, with the resistor's
coefficient applied through temp_c, the core extracted and no mismatch (configuration
`crossings/crossings.toml`, written by `crossings/grid.py`), and writes the tables below with
`crossings/table.py` from the ac, testmode and trim benches and signoff's row tables. The margin is the
distance of f0 inside 800 Hz to 1200 Hz, as a share of the nearer limit. The first table is at the
default trim code. The second gives the code that the tester's procedure chose at 27 C and 1.8 V with
the point's process and passives, and the trimmed f0 at that test condition and at the point's own
supply and temperature.

<!-- grid table, written by crossings/table.py from make crossings; do not edit by hand -->
| point | process | VDD | temp | R, C | f0 (Hz) | margin (%) | Q | BP peak (dB) | ITEST (nA) | f0 predicted (Hz) | prediction error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v62_0c_low | tt | 1.62 V | 0 C | low | 1141.6 | 4.87 | 2.086 | 0.32 | 541.5 | 1144.4 | 0.23 |
| tt_1v62_0c_high | tt | 1.62 V | 0 C | high | 823.6 | 2.95 | 2.069 | 0.29 | 395.6 | 836.0 | 1.52 |
| tt_1v62_70c_low | tt | 1.62 V | 70 C | low | 1154.8 | 3.76 | 2.060 | 0.23 | 674.0 | 1133.8 | 1.82 |
| tt_1v62_70c_high | tt | 1.62 V | 70 C | high | 848.2 | 6.02 | 2.047 | 0.22 | 501.2 | 843.1 | 0.61 |
| tt_1v98_0c_low | tt | 1.98 V | 0 C | low | 1158.9 | 3.42 | 2.091 | 0.35 | 549.4 | 1161.1 | 0.20 |
| tt_1v98_0c_high | tt | 1.98 V | 0 C | high | 836.2 | 4.52 | 2.075 | 0.32 | 401.5 | 848.5 | 1.48 |
| tt_1v98_70c_low | tt | 1.98 V | 70 C | low | 1168.3 | 2.64 | 2.064 | 0.26 | 681.4 | 1146.2 | 1.87 |
| tt_1v98_70c_high | tt | 1.98 V | 70 C | high | 858.2 | 7.28 | 2.052 | 0.25 | 506.8 | 852.6 | 0.67 |
| ss_1v62_0c_low | ss | 1.62 V | 0 C | low | 1130.1 | 5.83 | 2.089 | 0.34 | 530.5 | 1121.2 | 0.80 |
| ss_1v62_0c_high | ss | 1.62 V | 0 C | high | 814.7 | 1.84 | 2.072 | 0.31 | 387.4 | 818.7 | 0.48 |
| ss_1v62_70c_low | ss | 1.62 V | 70 C | low | 1142.2 | 4.81 | 2.065 | 0.26 | 658.4 | 1107.6 | 3.05 |
| ss_1v62_70c_high | ss | 1.62 V | 70 C | high | 839.2 | 4.89 | 2.053 | 0.25 | 489.4 | 823.3 | 1.88 |
| ss_1v98_0c_low | ss | 1.98 V | 0 C | low | 1146.9 | 4.42 | 2.094 | 0.37 | 538.2 | 1137.5 | 0.83 |
| ss_1v98_0c_high | ss | 1.98 V | 0 C | high | 827.2 | 3.40 | 2.078 | 0.34 | 393.1 | 830.8 | 0.44 |
| ss_1v98_70c_low | ss | 1.98 V | 70 C | low | 1155.7 | 3.70 | 2.069 | 0.29 | 665.7 | 1119.9 | 3.09 |
| ss_1v98_70c_high | ss | 1.98 V | 70 C | high | 849.0 | 6.12 | 2.058 | 0.28 | 495.0 | 832.7 | 1.93 |
| ff_1v62_0c_low | ff | 1.62 V | 0 C | low | 1151.2 | 4.06 | 2.082 | 0.29 | 552.0 | 1166.5 | 1.32 |
| ff_1v62_0c_high | ff | 1.62 V | 0 C | high | 831.0 | 3.87 | 2.066 | 0.27 | 403.4 | 852.6 | 2.62 |
| ff_1v62_70c_low | ff | 1.62 V | 70 C | low | 1166.5 | 2.79 | 2.054 | 0.20 | 689.7 | 1160.3 | 0.51 |
| ff_1v62_70c_high | ff | 1.62 V | 70 C | high | 856.7 | 7.08 | 2.040 | 0.18 | 513.1 | 863.2 | 0.75 |
| ff_1v98_0c_low | ff | 1.98 V | 0 C | low | 1168.9 | 2.59 | 2.088 | 0.32 | 560.1 | 1183.7 | 1.28 |
| ff_1v98_0c_high | ff | 1.98 V | 0 C | high | 843.6 | 5.45 | 2.071 | 0.30 | 409.5 | 865.4 | 2.58 |
| ff_1v98_70c_low | ff | 1.98 V | 70 C | low | 1179.9 | 1.68 | 2.059 | 0.23 | 697.2 | 1172.9 | 0.58 |
| ff_1v98_70c_high | ff | 1.98 V | 70 C | high | 867.0 | 8.37 | 2.046 | 0.21 | 518.8 | 872.7 | 0.67 |
| sf_1v62_0c_low | sf | 1.62 V | 0 C | low | 1132.0 | 5.67 | 2.078 | 0.27 | 539.6 | 1140.4 | 0.73 |
| sf_1v62_0c_high | sf | 1.62 V | 0 C | high | 817.1 | 2.14 | 2.063 | 0.25 | 394.5 | 833.8 | 2.04 |
| sf_1v62_70c_low | sf | 1.62 V | 70 C | low | 1142.8 | 4.77 | 2.049 | 0.18 | 673.7 | 1133.3 | 0.84 |
| sf_1v62_70c_high | sf | 1.62 V | 70 C | high | 838.8 | 4.84 | 2.034 | 0.15 | 501.0 | 842.9 | 0.50 |
| sf_1v98_0c_low | sf | 1.98 V | 0 C | low | 1150.9 | 4.09 | 2.086 | 0.31 | 548.3 | 1158.7 | 0.68 |
| sf_1v98_0c_high | sf | 1.98 V | 0 C | high | 830.3 | 3.79 | 2.070 | 0.29 | 400.6 | 846.7 | 2.00 |
| sf_1v98_70c_low | sf | 1.98 V | 70 C | low | 1156.5 | 3.62 | 2.054 | 0.21 | 681.1 | 1145.8 | 0.92 |
| sf_1v98_70c_high | sf | 1.98 V | 70 C | high | 848.9 | 6.11 | 2.040 | 0.18 | 506.7 | 852.4 | 0.40 |
| fs_1v62_0c_low | fs | 1.62 V | 0 C | low | 1150.7 | 4.11 | 2.090 | 0.35 | 542.7 | 1146.9 | 0.34 |
| fs_1v62_0c_high | fs | 1.62 V | 0 C | high | 830.4 | 3.80 | 2.074 | 0.32 | 396.4 | 837.9 | 0.91 |
| fs_1v62_70c_low | fs | 1.62 V | 70 C | low | 1167.7 | 2.69 | 2.068 | 0.28 | 674.5 | 1134.7 | 2.81 |
| fs_1v62_70c_high | fs | 1.62 V | 70 C | high | 858.1 | 7.27 | 2.056 | 0.27 | 501.5 | 843.7 | 1.69 |
| fs_1v98_0c_low | fs | 1.98 V | 0 C | low | 1168.0 | 2.67 | 2.096 | 0.38 | 550.5 | 1163.5 | 0.37 |
| fs_1v98_0c_high | fs | 1.98 V | 0 C | high | 842.8 | 5.34 | 2.079 | 0.35 | 402.3 | 850.2 | 0.88 |
| fs_1v98_70c_low | fs | 1.98 V | 70 C | low | 1180.8 | 1.60 | 2.072 | 0.31 | 681.8 | 1147.1 | 2.84 |
| fs_1v98_70c_high | fs | 1.98 V | 70 C | high | 868.2 | 8.52 | 2.061 | 0.29 | 507.1 | 853.1 | 1.73 |

Least margin: 1.60 % at fs_1v98_70c_low (1180.8 Hz).

Trimmed by the tester's procedure (trim bench):

| point | f0 untrimmed (Hz) | code | f0 trimmed, 27 C and 1.8 V (Hz) | error (%) | f0 trimmed, at the point (Hz) | error (%) |
|---|---|---|---|---|---|---|
| tt_1v62_0c_low | 1141.6 | 10 | 1003.4 | 0.34 | 996.3 | 0.37 |
| tt_1v62_0c_high | 823.6 | 27 | 999.8 | 0.02 | 985.1 | 1.49 |
| tt_1v62_70c_low | 1154.8 | 10 | 1003.4 | 0.34 | 1005.9 | 0.59 |
| tt_1v62_70c_high | 848.2 | 27 | 999.8 | 0.02 | 1016.7 | 1.67 |
| tt_1v98_0c_low | 1158.9 | 10 | 1003.4 | 0.34 | 1011.3 | 1.13 |
| tt_1v98_0c_high | 836.2 | 27 | 999.8 | 0.02 | 1000.0 | 0.00 |
| tt_1v98_70c_low | 1168.3 | 10 | 1003.4 | 0.34 | 1017.6 | 1.76 |
| tt_1v98_70c_high | 858.2 | 27 | 999.8 | 0.02 | 1028.6 | 2.86 |
| ss_1v62_0c_low | 1130.1 | 12 | 1024.5 | 2.45 | 1018.5 | 1.85 |
| ss_1v62_0c_high | 814.7 | 28 | 1010.2 | 1.02 | 996.8 | 0.32 |
| ss_1v62_70c_low | 1142.2 | 12 | 1024.5 | 2.45 | 1028.3 | 2.83 |
| ss_1v62_70c_high | 839.2 | 28 | 1010.2 | 1.02 | 1028.6 | 2.86 |
| ss_1v98_0c_low | 1146.9 | 12 | 1024.5 | 2.45 | 1033.8 | 3.38 |
| ss_1v98_0c_high | 827.2 | 28 | 1010.2 | 1.02 | 1011.7 | 1.17 |
| ss_1v98_70c_low | 1155.7 | 12 | 1024.5 | 2.45 | 1040.3 | 4.03 |
| ss_1v98_70c_high | 849.0 | 28 | 1010.2 | 1.02 | 1040.6 | 4.06 |
| ff_1v62_0c_low | 1151.2 | 9 | 997.9 | 0.21 | 989.0 | 1.10 |
| ff_1v62_0c_high | 831.0 | 26 | 988.8 | 1.12 | 972.6 | 2.74 |
| ff_1v62_70c_low | 1166.5 | 9 | 997.9 | 0.21 | 999.7 | 0.03 |
| ff_1v62_70c_high | 856.7 | 26 | 988.8 | 1.12 | 1005.0 | 0.50 |
| ff_1v98_0c_low | 1168.9 | 9 | 997.9 | 0.21 | 1004.1 | 0.41 |
| ff_1v98_0c_high | 843.6 | 26 | 988.8 | 1.12 | 987.5 | 1.25 |
| ff_1v98_70c_low | 1179.9 | 9 | 997.9 | 0.21 | 1011.4 | 1.14 |
| ff_1v98_70c_high | 867.0 | 26 | 988.8 | 1.12 | 1016.8 | 1.68 |
| sf_1v62_0c_low | 1132.0 | 10 | 995.4 | 0.46 | 988.2 | 1.18 |
| sf_1v62_0c_high | 817.1 | 27 | 991.9 | 0.81 | 977.2 | 2.28 |
| sf_1v62_70c_low | 1142.8 | 10 | 995.4 | 0.46 | 995.0 | 0.50 |
| sf_1v62_70c_high | 838.8 | 27 | 991.9 | 0.81 | 1005.9 | 0.59 |
| sf_1v98_0c_low | 1150.9 | 10 | 995.4 | 0.46 | 1004.2 | 0.42 |
| sf_1v98_0c_high | 830.3 | 27 | 991.9 | 0.81 | 993.1 | 0.69 |
| sf_1v98_70c_low | 1156.5 | 10 | 995.4 | 0.46 | 1007.0 | 0.70 |
| sf_1v98_70c_high | 848.9 | 27 | 991.9 | 0.81 | 1018.1 | 1.81 |
| fs_1v62_0c_low | 1150.7 | 10 | 1012.5 | 1.25 | 1004.3 | 0.43 |
| fs_1v62_0c_high | 830.4 | 27 | 1008.7 | 0.87 | 993.0 | 0.70 |
| fs_1v62_70c_low | 1167.7 | 10 | 1012.5 | 1.25 | 1017.4 | 1.74 |
| fs_1v62_70c_high | 858.1 | 27 | 1008.7 | 0.87 | 1028.0 | 2.80 |
| fs_1v98_0c_low | 1168.0 | 10 | 1012.5 | 1.25 | 1019.2 | 1.92 |
| fs_1v98_0c_high | 842.8 | 27 | 1008.7 | 0.87 | 1007.8 | 0.78 |
| fs_1v98_70c_low | 1180.8 | 10 | 1012.5 | 1.25 | 1028.9 | 2.89 |
| fs_1v98_70c_high | 868.2 | 27 | 1008.7 | 0.87 | 1039.8 | 3.98 |

Largest trimmed error: 2.45 % at the test condition (ss_1v62_0c_low's process and passives), 4.06 % at the point's own supply and temperature (ss_1v98_70c_high).

Every row over the grid, as signoff judged it:

| Bench | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| ac | BP centre frequency, 1.0 kHz +-20% | at least 800, at most 1200 | 814.72 | Hz | ss_1v62_0c_high | 814.72 | 1180.8 | met on the schematic |
| ac | BP quality factor, 2.0 +-20% | at least 1.6, at most 2.4 | 2.0958 |  | fs_1v98_0c_low | 2.034 | 2.0958 | met on the schematic |
| ac | BP peak gain, 0 +-1.5 dB | at least -1.5, at most 1.5 | 0.37721 | dB | fs_1v98_0c_low | 0.14684 | 0.37721 | met on the schematic (stretch) |
| ac | DC drawn by the bench source from the input node, share of I_O (the log device carries I_O) | at most 1 | 9.617e-06 | % | ss_1v62_0c_high | 1.8531e-08 | 9.617e-06 | met on the schematic |
| ac | LP and HP levels and phases below, at and above f0 that miss their shape (count) | at most 0 | 0 |  | tt_1v62_0c_low | 0 | 0 | met on the schematic |
| ac | LP gain at f0/10 | at least -1.5, at most 1.5 | -0.24565 | dB | sf_1v62_70c_low | -0.24565 | -0.15253 | met on the schematic |
| ac | HP gain at 10 f0 | at least -1.5, at most 1.5 | 1.4133 | dB | sf_1v62_0c_low | 0.76805 | 1.4133 | met on the schematic |
| ac | HP rejection at f0/10 (ideal -40 dB) | at most -26 | -30.498 | dB | sf_1v62_70c_low | -32.908 | -30.498 | met on the schematic |
| ac | LP rejection at 10 f0 (ideal -40 dB) | at most -26 | -40.292 | dB | sf_1v62_70c_low | -40.959 | -40.292 | met on the schematic |
| ac | HP output DC current over I_O | at least 1.5 | 2.0725 |  | sf_1v62_0c_high | 2.0725 | 2.0884 | met on the schematic |
| thd | THD at the BP output, modulation index 0.5 at f0 | at most 1 | 0.44126 | % | fs_1v98_70c_high | 0.30105 | 0.44126 | met on the schematic |
| thd | least output current over its DC part, any output, at modulation index 0.5 and f0 | at least 0.2 | 0.46473 |  | ss_1v62_0c_low | 0.46473 | 0.49727 | met on the schematic |
| testmode | f0 predicted from the test current with nominal C and n, error against the measured f0 (magnitude) | at most 10 | 3.0889 | % | ss_1v98_70c_low | 0.19642 | 3.0889 | met on the schematic |
| testmode | f0 shift when TEST_EN is asserted (magnitude) | at most 0.5 | 0.00021709 | % | sf_1v62_70c_high | 5.0687e-05 | 0.00021709 | met on the schematic |
| idd | supply current, test mode off, input signal excluded | at most 300 | 277.62 | nA | ff_1v98_70c_low | 154.1 | 277.62 | met on the schematic |
| startup | PTAT bias start-up time after a supply ramp | at most 5 | 0.35116 | ms | ss_1v62_70c_high | 0.25571 | 0.35116 | met on the schematic |
| startup | both states within 5 mV of their final value after the supply ramp ends, at every corner | at most 5 | 2.8125 | ms | sf_1v62_0c_high | 0.8538 | 2.8125 | met on the schematic |
| loop | phase margin of the worst local feedback loop (source-node followers, input compressor) | at least 45 | 63.876 | deg | fs_1v62_70c_low | 63.876 | 70.08 | met on the schematic |
| function | whole channel from a supply ramp, 1 kHz tone at modulation index 0.25, BP output gain | at least -2, at most 2 | -2.1007 | dB | ss_1v62_0c_high | -2.1007 | -0.66356 | missed on the schematic |
| function | whole channel from a supply ramp, 1 kHz tone at modulation index 0.25, BP output gain | at least -6, at most 3 | -0.66356 | dB | ss_1v62_0c_low | -2.1007 | -0.66356 | met on the schematic |
| supply | BP output's response to a supply tone at f0, referred to the input through the BP gain, in dB against I_O per volt (the input modulation index that a 1 V tone equals) | at most 5 | 3.87 | dB | sf_1v62_0c_low | -7.7047 | 3.87 | met on the schematic |
| supply | peak change of the BP output current after a 50 mV supply step with a 10 us edge, share of its DC part | at most 3 | 2.5342 | % | sf_1v62_0c_low | 0.76815 | 2.5342 | met on the schematic |
| trim | f0 after the tester's trim at 27 C and 1.8 V, error against 1 kHz (magnitude) | at most 3 | 2.449 | % | ss_1v62_0c_low | 0.024534 | 2.449 | met on the schematic |
| trim | f0 of the trimmed part at the corner's own supply and temperature, error against 1 kHz (magnitude) | at most 5 | 4.0616 | % | ss_1v98_70c_high | 0.0023159 | 4.0616 | met on the schematic |
| core_block | no row judges this bench | | | | | | | |
| log_in_block | no row judges this bench | | | | | | | |
| ptat_block | PTAT resistor R(temp_c)/R(25 C) against the kit's own coefficient at the simulator's temperature | at most 1 | 0.025651 | % | ss_1v62_70c_high | 0.0068475 | 0.025651 | met on the schematic |
<!-- end of grid table -->

The tables above were made by `make crossings` after the last change to the PTAT's resistor (its own cell
with the trim), the bias (the cascoded private copy) and the test mirror (four diode units, an output of
200 units netlisted as one instance with mult = 200), with the trim bench in the grid. Every channel
bench ran at every point except dr, which takes about 20 minutes a point on one core and is judged at
the five locked corners only (the sign-off run), and the model bench, which is not in the grid. The three
block benches ran at all 40 points too. The whole run took 79 minutes with 7 runs at a time on 8 cores.
The grid and trim tables read as in the run before the output was netlisted as one instance, to the
digits printed. Of the rows, the input's DC draw, the test-enable shift and the start-up times moved,
each by under 3 % of its own value.

- The PTAT resistor's coefficient (resistor_coefficient, ptat block bench) is met at every point, 0.026 %
  at worst (ss, 1.62 V, 70 C, high) against 1 %, with the resistor cell in place.
- Block figures over the grid (core block bench on the extracted core, log and PTAT block benches on
  their schematics; no row judges these figures):
  C1 22.22 pF to 23.51 pF and C2 22.54 pF to 23.84 pF; source nodes 57 mV to 80 mV; inversion
  coefficient at most 0.0013 for the grounded units and 0.00017 for the E cells; C_in/C 0.0144 to 0.0145;
  I_P 3.88 nA to 6.95 nA; the PTAT started within 0.79 ms.
- Untrimmed, at the default code, f0 lies inside its limit at all 40 points, between 814.7 Hz (ss, 1.62 V,
  0 C, high) and 1180.8 Hz (fs, 1.98 V, 70 C, low), so the least margin is 1.60 % against the 1 % aimed
  for (1.63 % before the resistor cell and the test path). Both extremes are locked corners (slow and
  fs_hot).
- Trimmed by the tester's procedure, f0 at the test condition (27 C, 1.8 V, each point's process and
  passives) lies within 2.45 % of 1 kHz at every point, the worst at ss with low passives, against the 3 %
  of trim_test. At each point's own supply and temperature it lies within 4.06 % (ss, 1.98 V, 70 C, high),
  against the 5 % of trim_corner. The codes run from 9 to 28. At ss with low passives the second reading moved the code from 11 to
  12, and no other point needed the correction. The test condition's error is the prediction's own there (the note on the test path), and
  the drift to 1.98 V and 70 C adds in the same direction at ss.
- The passive corner and the temperature set the order of the untrimmed points. Process moves f0 by 1 %
  to 2 % at equal supply, temperature and passives, and the supply by 1.2 % to 1.5 %.
- Q stays between 2.034 and 2.096 and the BP peak between 0.15 dB and 0.38 dB. The worst loop margin is
  63.9 deg (fs, 1.62 V, 70 C, low).
- The test prediction (with C = 23.1 pF and n = 1.385 fitted at tt) misses f0 by 3.09 % at worst, at ss,
  1.98 V, 70 C with low passives, inside its 10 % (4.37 % before the cascoded test path).
- Every other row is met at every point where it was measured. The supply current reaches 277.6 nA at ff,
  1.98 V, 70 C with low passives, under the 300 nA that the specification sets at tt. The supply
  rejection reads +3.87 dB and the supply step 2.53 % at worst, both at sf, 1.62 V, 0 C with low
  passives, inside the project's 5 dB and 3 %. The states settle within 2.81 ms (sf, 1.62 V, 0 C, high).
- The function bench's BP gain lies between -2.10 dB (ss, 1.62 V, 0 C, high) and -0.66 dB (ss, 1.62 V,
  0 C, low), inside the -6 dB to 3 dB of the function row. The function_tt row, which the specification
  sets at tt alone, reads as missed at two points because a grid run judges every row at every point, and
  `make crossings` lists the function bench as missed for that reason.
- The function bench once stalled at sf, 1.98 V, 70 C with low passives, in an earlier grid run. Its
  transient from the supply ramp was still running after 24 minutes, where the other 39 points took 1.5
  to 3 minutes, and that run was ended there. With the startup bench's step limit of 10 us in place of
  5 us a copy of the deck finished in 52 s, so the function bench now takes 10 us.
