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

## Attempts

The first two attempts were built side by side and each was first measured against the first cut. All
figures have the resistor's coefficient applied through temp_c.

| design | tt | slow | fast | span | run |
|---|---|---|---|---|---|
| first cut, 93 % MIM, first PTAT | 1006 Hz | 725 Hz | 1480 Hz | 2.04 | ac bench, schematic |
| attempt 2 alone: 74 % native gate, first PTAT | 959 Hz | 748 Hz | 1300 Hz | 1.74 | ac bench, schematic |
| attempt 2 on the drawn core, first PTAT | 927 Hz | 723 Hz | 1256 Hz | 1.74 | ac bench, extracted core |
| attempts 1 and 2, drawn core | 922 Hz | 775 Hz | 1115 Hz | 1.44 | ac bench, extracted core |
| attempts 1, 2 and 3, drawn core (kept) | 973 Hz | 817 Hz | 1177 Hz | 1.44 | ac bench, extracted core |

### Attempt 1: a PTAT whose resistor voltage cancels the coefficient

The resistor voltage must rise by about +890 ppm/K instead of U_T's +3350 ppm/K, so that I_P R(25 C)/U_T
is flat. A third path was added in parallel with the PTAT's wide device: five regular unit tops over one
low-threshold nfet (nfet_01v8_lvt, W = 7, L = 20). Its threshold sits about 95 mV below the regular
devices', so it weakens against them as the temperature rises, and its share of the wide side falls from
72 % to 59 % between 0 C and 70 C. The regular tops limit the path while the low-threshold device is
strong, which keeps the result close to linear (without them the curve bowed by more than 2 %).

- On its own the path lost 2.9 % of I_P at ss and gained 2.8 % at ff, the wrong way for f0, because the
  kit moves the low-threshold device 4 mV further than the regular one. The diode side is therefore five
  narrow W = 2, L = 10 devices, whose thresholds the kit moves further at its corners, and that offsets
  the path's shift.
- I_P R(25 C)/U_T (ptat block bench, schematic) lies between 2.2061 and 2.2206 over tt, ss and ff at
  0 C, 27 C and 70 C, flat within 0.66 %.
- The mirrors are eight W = 2, L = 20 devices in series per side. sigma(I_P) is 1.07 % over 30 samples
  at tt, the PTAT draws 14.4 nA at tt, and it starts in 0.62 ms to 0.80 ms over the corners.
- Result with the drawn core: 922 Hz, 775 Hz and 1115 Hz, a span of 1.44 against 1.74 with the first
  PTAT on the same core.
- Risk: the cancellation rests on the gap between the regular and low-threshold thresholds. I_P moves
  about 0.58 % per mV of that gap, which the kit moves by only 4 mV between its corners. In silicon the
  two implants vary apart, and +-10 mV would move f0 by about +-6 %. This is an estimate, not a
  simulated corner.

### Attempt 2: three quarters of C in gate oxide

Each state node has three 31 um MIM squares (5.8 pF) and 54 native thick-oxide nfets (nfet_03v3_nvt,
W = 100, L = 0.9, 4860 um2 of gate, 14.6 pF) with gate on the state and source, drain and body on VSS.
At the state's 0.27 V to 0.37 V they are inverted, and one unit's capacitance moves under 0.5 % between
tt, slow and fast at the state voltage of each corner (C-V deck of one unit). C1 is 22.1 pF at tt
(core block bench, schematic) and 22.8 pF with the core extracted.

- We first tried thin-oxide pfets in inversion from VDD (7.2 fF/um2). Their capacitance moved -7 % at
  1.62 V and 0 C, they referred three quarters of C to the supply, and a supply ramp pulled both states
  into the latched state; the review of the proposal showed all three, so they were not kept. Pfets in
  accumulation on VSS lost 10 % to 30 % at ff and 70 C, where the state sits at 0.27 V.
- Cost in THD at m = 0.5 (thd bench, schematic): 0.225 %, 0.254 % and 0.196 % at tt, slow and fast,
  against 0.234 %, 0.239 % and 0.225 % for the first cut.
- Cost in supply current: none, 192.75 nA at tt in both (idd bench).
- Temperature dependence at tt with the first PTAT: f0 rose from 893 Hz at 0 C to 1082 Hz at 70 C
  (1.211), against 944 Hz to 1120 Hz (1.186) for the first cut. The native gates lose about 1 % of their
  capacitance over that range and the state voltage falls with temperature.
- The native gates take area but not extra die area: they lie under the MIM plate (layout of the core).
- The prediction of f0 from the test current, which C limited, fell from 7.8 % at slow to 0.3 %.

### Attempt 3: centring

With attempts 1 and 2 the span is 1.44, so f0 fits into 800 Hz to 1200 Hz only near the centre. We scaled
I_P by the geometric factor that leaves equal margins at both ends, sqrt(800 x 1200/(775 x 1115)) = 1.054:
the resistor went from 1618 um to 1535 um, and I_P at tt from 4.80 nA to 5.06 nA.

- Result (ac bench, extracted core): 973 Hz at tt, 817 Hz at slow and 1177 Hz at fast, 2.2 % and 1.9 %
  inside the limit. The f0 row is met at every corner, and this design is kept.
- The margins are small. The threshold-gap risk of attempt 1 and the crossings are larger than they.
- After the channel's estimated wire loads were cut to the routes between blocks, the sign-off run reads
  974 Hz, 818 Hz and 1178 Hz (ac bench, extracted core). The crossings were run just before that change,
  which moved f0 by 0.1 %.

### Attempt 4: MIM share near 0.07

The budget's C term is 1 + 0.23 s, so each node now keeps one 28 um MIM square (1.59 pF at nominal
camimc) and five rows of native gate, 54 fingers of W = 26, L = 0.9 each (6318 um2, about 19 pF). The
MIM share is 0.069 at node 1 and 0.068 at node 2, against 0.26. C1 and C2 are 22.95 pF and 23.28 pF,
against 22.75 pF and 23.04 pF (core block bench, tt, extracted core). Node 2's mirror had grown to
128 um2 a side just before (the note on node 2's mirror).

| corner | f0 before, Hz | f0 after, Hz | Q after |
|---|---|---|---|
| tt | 984.5 | 975.3 | 2.067 |
| slow | 827.1 | 839.0 | 2.074 |
| fast | 1190.0 | 1153.4 | 2.058 |
| sf_cold | 776.9 | 785.5 | 2.063 |
| fs_hot | 1264.2 | 1230.4 | 2.073 |

Both columns are from the ac bench on the extracted core, before and after the new arrays, with node 2's
mirror at 128 um2 in both. The slow-to-fast span fell from 1.44 to 1.37. The skewed corners still miss,
because the PTAT pair's threshold offset at sf and fs is untouched, and f0 is not yet centred.
