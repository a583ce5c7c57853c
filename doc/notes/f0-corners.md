# f0 at the slow and fast corners

The f0 row asks for 800 Hz to 1200 Hz at every corner, a span of 1.5 to 1. We first measured 725 Hz at
slow and 1480 Hz at fast, 2.04 to 1 (ac bench, schematic, first cut with the resistor's coefficient
applied through temp_c).

## Analysis

f0 = I_O/(2 pi C n U_T), and the PTAT gives I_O = 1.16 U_T ln 8/R, so f0 goes as 1/(R C) times the
smaller terms. The spread of each term between the slow corner (ss, 1.62 V, 0 C, res and cap high) and the
fast one (ff, 1.98 V, 70 C, res and cap low), against tt:

| term | slow | fast | span | source |
|---|---|---|---|---|
| R of res_xhigh_po, Rs alone | 1.15 | 0.85 | 1.35 | kit: Rs 2300 and 1700 ohm/sq |
| R with its coefficient | 1.233 | 0.770 | 1.60 | kit: tc1 = -1.47e-3 - 5e-7 Rs, tc2 = 2.7e-6, ptat block bench row |
| MIM (cap_mim_m3_1) | 1.115 | 0.885 | 1.26 | kit: camimc 2.231 and 1.778 fF/um2 |
| gate oxide, native nfet at the state's voltage | 0.998 | 0.996 | 1.00 | C-V deck, 45 um2 unit at 0.37 V and 0.27 V |
| n, the PTAT's slope ratio and the mirrors | 0.983 | 1.012 | 1.03 against us | first cut: measured f0 over the R and C terms |

The terms multiply, and the limit leaves 1.5 for all of them together.

- All MIM, as in the first cut: 1.60 x 1.26 x 1.03 = 2.08, and we measured 2.04.
- The resistor alone exceeds the limit. No choice of C can bring f0 inside unless its coefficient is cancelled.
- A positive-TC resistor in series cannot do it. The kit's n-well (+1.48e-3/K) and isolated p-well
  (+3.53e-3/K) resistors move about 27 % with the same res corner. Cancelling -2.47e-3/K needs 62 % of
  n-well or 41 % of p-well, and R(slow)/R(fast) is then still 1.58 or 1.49. With the other terms at 1.03 the
  span exceeds 1.5 even with no MIM at all.
- Cancelling the coefficient in the voltage domain (a resistor voltage that grows more slowly than U_T) leaves
  R at 1.35. Then 1.35 x 1.03 x (C span) must stay below 1.5, so C may span at most 1.078, which allows at
  most about a third of C in MIM.
- Centring then places f0 at the geometric centre of what is left.

So f0 can only come inside the row with all three measures together: the coefficient cancelled in the
voltage domain, at least two thirds of C in gate oxide, and centring. Each is recorded below as an attempt,
with its figures.
