# The trim code's ends

The trim changes the PTAT resistor from 55 units at the default code 18 to 73 units at code 0 and 42 units
at code 31. The pair's current density follows I_P, so V_R and the temperature cancellation move a little
with the code. We measured both at the codes' ends, to budget them in the tester's procedure.

## PTAT at the codes' ends

ptat block bench, schematic PTAT and resistor cell, no mismatch, `--at trim_code=0,31` at the five locked
corners (each at its own supply and temperature); code 18 from the same bench at the same corners.

| corner | code | I_P (nA) | I_P against code 18 | V_R (mV) | V_R against code 18 (%) | V_R/U_T | I_P R25/U_T |
|---|---|---|---|---|---|---|---|
| tt | 0 | 3.765 | 0.7481 | 56.33 | -0.81 | 2.1778 | 2.1944 |
| tt | 18 | 5.033 | 1.0000 | 56.79 | +0.00 | 2.1956 | 2.2108 |
| tt | 31 | 6.632 | 1.3176 | 57.21 | +0.75 | 2.2120 | 2.2262 |
| slow | 0 | 2.906 | 0.7496 | 53.64 | -0.60 | 2.2787 | 2.1399 |
| slow | 18 | 3.876 | 1.0000 | 53.96 | +0.00 | 2.2924 | 2.1515 |
| slow | 31 | 5.098 | 1.3151 | 54.25 | +0.54 | 2.3047 | 2.1622 |
| fast | 0 | 5.193 | 0.7471 | 59.52 | -1.07 | 2.0129 | 2.2501 |
| fast | 18 | 6.951 | 1.0000 | 60.17 | +0.00 | 2.0347 | 2.2702 |
| fast | 31 | 9.175 | 1.3198 | 60.79 | +1.03 | 2.0557 | 2.2904 |
| sf_cold | 0 | 2.962 | 0.7499 | 54.68 | -0.55 | 2.3228 | 2.1811 |
| sf_cold | 18 | 3.949 | 1.0000 | 54.98 | +0.00 | 2.3356 | 2.1919 |
| sf_cold | 31 | 5.191 | 1.3146 | 55.25 | +0.49 | 2.3471 | 2.2018 |
| fs_hot | 0 | 5.079 | 0.7469 | 58.20 | -1.11 | 1.9683 | 2.2005 |
| fs_hot | 18 | 6.800 | 1.0000 | 58.85 | +0.00 | 1.9903 | 2.2209 |
| fs_hot | 31 | 8.977 | 1.3202 | 59.48 | +1.07 | 2.0116 | 2.2414 |

The resistor alone would give 55/73 = 0.7534 and 55/42 = 1.3095 of the default I_P. V_R falls by 0.55 % to
1.11 % at code 0 and rises by 0.49 % to 1.07 % at code 31, so I_P lands 0.5 % to 1.1 % short of the
resistor's ratio at code 0 and up to 0.8 % beyond it at code 31. That is at most half a step of the
code (1.4 % to 2.4 % of f0), which the procedure's second reading corrects. The resistor's coefficient
row holds in every run above (at most 0.028 %, at fs_hot and code 31).

## Temperature cancellation at the codes' ends

ptat block bench at tt, nominal passives, `--at trim_code=0,18,31 --at temp=T --at temp_c=T` for 0 C and
70 C, and the tt corner for 27 C.

| code | I_P R25/U_T at 0 C | at 27 C | at 70 C | spread over 0 C to 70 C (%) |
|---|---|---|---|---|
| 0 | 2.2136 | 2.1944 | 2.1945 | 0.87 |
| 18 | 2.2239 | 2.2108 | 2.2144 | 0.59 |
| 31 | 2.2334 | 2.2262 | 2.2346 | 0.38 |

The bow grows by 0.28 % of I_P at code 0 and shrinks by 0.21 % at code 31 against the default. The tester
trims at 27 C, so this term reaches f0 only as drift to a part's own temperature, and it lies inside the
±1.5 % that the trimmed budget gives to temperature.

## f0 against code

ac bench at tt, extracted core, no mismatch, `--at trim_code=0,18,31`.

| code | R (units) | f0 (Hz) | f0 from 1/R alone (Hz) | difference (%) |
|---|---|---|---|---|
| 0 | 73 | 727.9 | 730.2 | -0.31 |
| 18 | 55 | 969.2 | 969.2 | 0 |
| 31 | 42 | 1272.0 | 1269.2 | +0.22 |

f0 follows 1/R within 0.31 % at both ends, less than the 0.7 % by which I_P departs from the resistor's
ratio at tt. The codes cover 727.9 Hz to 1272.0 Hz at tt. Over the grid the untrimmed f0 runs from 813.7 Hz
to 1179.7 Hz (the note on the crossings), which needs about code 28 and code 8 to reach 1 kHz, so three
codes remain at the top and eight at the bottom.
