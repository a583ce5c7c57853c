# PTAT pair from one unit

Both sides of the PTAT pair are now built from the same unit, two W = 10, L = 5 nfets in series. M1 is
one unit as a diode, and M2 is three units in parallel with the coefficient path (five unit tops over one
nfet_01v8_lvt, W = 6, L = 20). A threshold shift common to the regular nfets then cancels in V(src), as it
does at sf and fs, where the kit moves the regular and the low-threshold nfets by the same 27 mV. The
narrow diode it replaces is described in the note "f0 outside its limit at sf and fs from the PTAT's
narrow diode". The resistor stays at
1535 um.

## Attempts

Figures are from the ptat block bench on the schematic (I_P in nA, ip_r25_ut is I_P R(25 C)/U_T).

| design | I_P at tt | ip_r25_ut at 0 C, 27 C, 70 C (tt) | flat within |
|---|---|---|---|
| narrow diode, two units, lvt W = 7 (before) | 5.068 | 2.2061 to 2.2206 over tt, ss, ff | 0.66 % |
| 1: one-unit diode, two units, lvt W = 7 | 4.863 | 2.1591, 2.1283, 2.0780 | 3.90 % |
| 2: one-unit diode, three units, lvt W = 6 (kept) | 5.052 | 2.2238, 2.2110, 2.2150 | 0.58 % |

- Attempt 1 cancelled the common shift (I_P at sf and fs within 0.3 % of tt at equal supply, temperature
  and passives), but the wide unit on the diode side lowered I_P by 4 % and left V(src) rising too slowly.
  ip_r25_ut fell by 3.8 % from 0 C to 70 C.
- With the path's conductance counted in units, V(src)/U_T fitted 1.17 ln(2 + P) with P = 5.1, 4.1 and
  2.8 units at 0 C, 27 C and 70 C. A third M2 unit dilutes the path's share, which restores the
  coefficient and raises I_P. A slightly smaller lvt device (W = 6) brings I_P back to 5.05 nA.
- V(src) is 1.135, 1.056 and 0.947 times U_T ln 8 at 0 C, 27 C and 70 C (tt), about +700 ppm/K.

## Corners

Attempt 2 at the locked corners and over the grid points at the ends of the supply, temperature and
passives (ptat block bench, schematic, `signoff/spilda.toml` for the locked corners and
`crossings/crossings.toml` for the grid):

| corner | I_P (nA) | ip_r25_ut | I_P against tt at the same V, T, R |
|---|---|---|---|
| tt | 5.052 | 2.2110 | |
| tt, 0 C | 4.624 | 2.2238 | |
| tt, 70 C | 5.786 | 2.2150 | |
| tt_1v62_0c_high | 3.971 | 2.1960 | |
| ss_1v62_0c_high (slow) | 3.890 | 2.1514 | -2.03 % |
| ff_1v62_0c_high | 4.048 | 2.2384 | +1.93 % |
| sf_1v62_0c_high (sf_cold) | 3.963 | 2.1918 | -0.19 % |
| fs_1v62_0c_high | 3.978 | 2.2000 | +0.18 % |
| tt_1v98_70c_low | 6.824 | 2.2204 | |
| ss_1v98_70c_low | 6.670 | 2.1704 | -2.25 % |
| ff_1v98_70c_low (fast) | 6.979 | 2.2708 | +2.27 % |
| sf_1v98_70c_low | 6.821 | 2.2194 | -0.04 % |
| fs_1v98_70c_low (fs_hot) | 6.827 | 2.2215 | +0.05 % |

- At sf and fs I_P now stays within 0.2 % of tt, against -4.6 % and +4.3 % with the narrow diode.
- At ss and ff the low-threshold device moves about 4 mV more than the regular ones, and I_P moves by
  -2.0 % to -2.3 % and +1.9 % to +2.3 %. Nothing offsets this any more, and it stands in the f0 budget as
  the threshold-gap term.
- Start-up takes 0.60 ms to 0.78 ms (worst at slow), the output moves at most 0.13 % from 0.3 V to 1.0 V,
  and r_coefficient_error_pct is at most 0.0022 % at every corner above.
- sigma(I_P)/I_P is 1.05 % over 30 samples at tt (4.98 nA to 5.22 nA, ptat block bench, schematic), against
  1.07 % before.

## f0

f0 with this PTAT and the drawn core (ac bench, extracted core). The figures before are the same bench
with the narrow diode, from the note on f0 at the corners (attempt 3) and from the
sign-off run at sf_cold and fs_hot.

| corner | f0 (Hz) | before |
|---|---|---|
| tt | 971.2 | 974 |
| slow | 796.9 | 818 |
| fast | 1208.7 | 1178 |
| sf_cold | 802.0 | 768.7 |
| fs_hot | 1204.4 | 1251.5 |

sf_cold and fs_hot moved in by about 4 %, and slow and fast moved out by about 2.6 %, the threshold-gap
term that the narrow diode used to offset. The span over the five corners is 1.517, above the 1.5 that
the f0 row allows, so f0 still misses at slow, fast and fs_hot. No centring can fix that. The remaining
terms of the budget (the MIM share of C and node 2's mirror) must narrow the span before the resistor
length centres f0.

With the MIM share at 0.07 and node 2's larger mirror, and the resistor lengthened to 1541.4 um to centre
f0 on the corner grid, f0 lies between 813.7 Hz and 1179.7 Hz over all 40 points (the note on f0 at the
corners, attempt 7).
