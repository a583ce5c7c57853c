# Crossings

The specification's ranges allow corners beyond the three paired ones. We ran every bench of the channel
and the three block benches once at each of six crossings, with the resistor's coefficient applied through
temp_c and the core extracted (`make crossings`, configuration `crossings/crossings.toml`, no mismatch).

| crossing | process | VDD | temp | res, cap |
|---|---|---|---|---|
| slow_cold_high_supply | ss | 1.98 V | 0 C | high, high |
| fast_hot_low_supply | ff | 1.62 V | 70 C | low, low |
| ss_low_rc | ss | 1.62 V | 0 C | low, low |
| ff_high_rc | ff | 1.98 V | 70 C | high, high |
| slow_hot | ss | 1.62 V | 70 C | high, high |
| fast_cold | ff | 1.98 V | 0 C | low, low |

Every row of the specification and of the project is met at every crossing. The main figures:

| crossing | f0 (Hz) | Q | THD (%) | DR (dB) | f0 prediction (%) | idd (nA) | states (ms) | margin (deg) | function (dB) |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold_high_supply | 830.5 | 2.087 | 0.238 | 45.8 | 3.33 | 164.5 | 1.57 | 69.5 | -1.60 |
| fast_hot_low_supply | 1163.6 | 2.074 | 0.180 | 46.8 | 2.62 | 265.6 | 0.78 | 64.8 | -1.06 |
| ss_low_rc | 1190.7 | 2.096 | 0.226 | 46.0 | 6.44 | 218.8 | 2.11 | 65.5 | -1.39 |
| ff_high_rc | 822.0 | 2.065 | 0.194 | 46.6 | 6.76 | 201.4 | 1.35 | 68.8 | -1.84 |
| slow_hot | 839.3 | 2.076 | 0.217 | 46.5 | 0.93 | 203.9 | 1.53 | 68.7 | -1.44 |
| fast_cold | 1164.3 | 2.089 | 0.202 | 46.1 | 0.48 | 215.8 | 1.24 | 65.6 | -1.03 |

- The test-current prediction was the row at risk. With C 93 % MIM it would have read about 12.5 % and
  13.8 % with the passives crossed. With three quarters of C in native gates it reads 6.4 % and 6.8 %,
  inside the 10 %, so the C split was kept before the core was drawn.
- f0 comes closest to its limit with the passives crossed (1190.7 Hz with ss and low R and C, 822.0 Hz
  with ff and high R and C), because the FET corners then no longer offset the resistor's.
- The supply-current row holds only at tt; the highest figure, 265.6 nA at ff, 1.62 V and 70 C, is still
  under 300 nA.
- The PTAT started within 0.77 ms and I_P R(25 C)/U_T stayed between 2.191 and 2.244 (ptat block bench).
  The source nodes sat at 59 mV to 80 mV and every translinear device below an inversion coefficient of
  0.0013 (core block bench). C_in/C stayed at 0.0144 to 0.0145 (log_in block bench).
- The log_in block bench read the log device through replicas still sized as the grounded unit before it
  became four W = 8, L = 4 devices, so its ilog_err_pct showed -20 % to -30 % at every crossing and -25.6 %
  at tt. The replicas now match the unit, and the figure reads 0.02 % at tt and 0.007 % to 0.028 % at
  slow_hot, fast_cold and ss_low_rc. The other crossings' block figures above predate that change, which
  moves only the block bench.
