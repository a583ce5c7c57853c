# Well junctions and the kit's diode models

With the E cells' p-well junctions first written as the kit's own diodes (pw2dn from each source node to
the deep n-well on VDD, ps2dn from the deep n-wells to the substrate), every operating-point bench at tt,
slow and fast failed: S1 sat at 0.4 mV and IB1 at 5 mV, a latched follower (ac bench, schematic).

- Cause: the kit's pw2dn model carries a series resistance of 0.9 nohm, and ngspice warned that its IKR is
  too small. With the diodes in place the operating-point search, through gmin stepping, settled in the
  follower's latched state, although the diodes carry only picoamperes in either state. With capacitors
  of the same value in their place the operating point was the normal one.
- Fix: the cell `wells` carries the junctions as capacitors at the operating bias, taken from the kit's
  pw2dn and ps2dn models for the drawn areas and perimeters. Magic extracts part of the p-well junctions
  as linear well capacitance (162 fF on S1 and 141 fF on S2), so only the rest stands in `wells`. The
  junctions' leakage (picoamperes) is left out.

## Junctions at the corners

The capacitors were first fixed at their tt values. The kit moves the pw2dn capacitance by about ±21 %
at ss and ff and ±30 % at sf and fs, and the temperature and the reverse bias move it further, so `wells`
now writes out the kit's junction model in parameter expressions:

- the zero-bias area and sidewall capacitances scale with the corner's `sw_pw_dnw_cj` (p-well to deep
  n-well) or `sw_dnw_sub_cj` (deep n-well to substrate), as the kit's models scale them
- each part falls with the reverse bias V as (1 + V/pb)^-mj, with the models' pb, mj, php and mjsw
- with tlevc = 1, the capacitances move by cta and ctp and the potentials by tpb and tphp per kelvin from
  27 °C, the nominal temperature at which ngspice evaluates the kit's diodes (it does not take their
  tref = 30 as tnom)
- the temperature is the corner parameter temp_c, because ngspice reads no temperature in expressions
- the reverse bias is VDD less the source node's operating voltage (67 mV on S1, 66 mV on S2 at tt) for the
  p-wells, and VDD for the deep n-wells

A missing kit parameter, temp_c or vdd stops ngspice with an undefined-parameter error, and a p-well
junction no larger than Magic's part makes its capacitor's value infinite or undefined, which ngspice
rejects. Neither can leave a zero or negative capacitor in a run.

`tests/test_wells.py` simulates the cell beside the kit's own pw2dn and ps2dn diodes, with the same areas,
perimeters and biases, at each locked corner. The cell plus Magic's part agrees with the kit's diodes
within 0.01 fF at all five.

| corner | sw_pw_dnw_cj (F/m²) | S1 junction | in `wells` | S2 junction | in `wells` | deep n-wells to substrate |
|---|---|---|---|---|---|---|
| tt (1.8 V, 27 °C) | 3.824e-4 | 355.4 fF | 193.4 fF | 310.7 fF | 169.7 fF | 330.1 fF |
| slow (ss, 1.62 V, 0 °C) | 4.631e-4 | 434.5 fF | 272.5 fF | 379.9 fF | 238.9 fF | 399.8 fF |
| fast (ff, 1.98 V, 70 °C) | 3.015e-4 | 276.9 fF | 114.9 fF | 242.1 fF | 101.1 fF | 260.8 fF |
| sf_cold (sf, 1.62 V, 0 °C) | 2.687e-4 | 252.1 fF | 90.1 fF | 220.4 fF | 79.4 fF | 241.8 fF |
| fs_hot (fs, 1.98 V, 70 °C) | 4.985e-4 | 457.9 fF | 295.9 fF | 400.3 fF | 259.3 fF | 408.4 fF |

At tt the totals are 355.4 fF and 310.7 fF, within 0.6 fF of the 356 fF and 311 fF that the fixed
capacitors gave. Magic's linear part is a fixed capacitance, so the whole movement with the corner stands
in `wells`. A run with `--schematic` lacks Magic's part.

## Effect on the loops and the filter

The loop and ac benches were run at the five corners on the extracted core with the junctions at each
corner (runs `build/work_supply/five_loop` and `five_ac`), and again on the same netlists with the
junctions fixed at their tt values. The followers' source nodes carry more junction at slow and fs_hot,
which takes up to 0.7 degrees off the worst loop's margin, and less at fast and sf_cold. f0 and Q move by
less than 0.02 % and about 0.05 %.

| corner | pm_deg, fixed | pm_deg, at the corner | f0, fixed | f0, at the corner | q, fixed | q, at the corner |
|---|---|---|---|---|---|---|
| tt | 67.18 | 67.18 | 968.69 Hz | 968.69 Hz | 2.066 | 2.066 |
| slow | 69.33 | 68.83 | 814.04 Hz | 814.19 Hz | 2.071 | 2.072 |
| fast | 64.78 | 65.33 | 1179.70 Hz | 1179.50 Hz | 2.060 | 2.059 |
| sf_cold | 69.23 | 69.91 | 816.55 Hz | 816.55 Hz | 2.063 | 2.063 |
| fs_hot | 64.88 | 64.17 | 1180.46 Hz | 1180.46 Hz | 2.072 | 2.072 |

The worst margin is now 64.17 degrees at fs_hot, against the limit of 45 degrees.

The junction is not the largest path from the supply to the BP output at f0. In a copy of the supply
bench's tt run (schematic core) the p-well capacitors in `wells` were set to 1 fF and then doubled, and
the input-referred supply rejection moved from -5.44 dB to -5.47 dB and -5.41 dB. The note on supply
rejection gives the path that sets it.
