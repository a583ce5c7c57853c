# f0 at the corners

The f0 row asks for 800 Hz to 1200 Hz at every corner that the specification's ranges allow, a span of 1.5
to 1 for all terms together. f0 = I_O/(2 pi C n U_T), and the PTAT gives I_O in proportion to U_T/R, so f0
goes as 1/(R C) times smaller terms. The design that meets the row over the whole grid has three parts:

- a PTAT whose coefficient path cancels the resistor's temperature coefficient in the voltage domain, with
  both sides of its pair built from one unit
- about 93 % of each state capacitance in native gate oxide, which the kit's corners do not move, and a MIM
  share s of 0.07
- f0 centred on the grid by the resistor's length

f0 now lies between 813.7 Hz and 1179.7 Hz over the 40 points of the grid, 1.69 % inside the limit at
worst (ac bench, extracted core, `make crossings`, the note on the crossings). At the five locked corners it
reads 968.0 Hz (tt), 813.7 Hz (slow), 1178.7 Hz (fast), 816.0 Hz (sf_cold) and 1179.7 Hz (fs_hot) (ac
bench, extracted core, run `build/sim/centred_ac`; the sign-off figures are in the README). Q reads 2.066,
2.072, 2.059, 2.063 and 2.073 at the same corners in the same run.

## Budget

Spans are the largest over the smallest f0 that each term gives over the grid. The hand figures are those
of the architecture's f0 budget; the measured ones are taken from the grid run, as ratios between points
that differ in that term alone.

| term | hand | measured | how it was measured |
|---|---|---|---|
| R and C together, with the coefficient | 1.3625 x (1 + 0.23 s) = 1.385 at s = 0.07 | 1.386 | tt, 1.62 V, 0 C, passives high against low (822.5 Hz, 1140.2 Hz) |
| threshold gap of the cancellation (ss, ff) | about 1.045 | 1.020 to 1.021 | ss against ff at equal supply, temperature and passives (813.7 Hz, 829.9 Hz; 1154.5 Hz, 1178.7 Hz) |
| skewed corners (sf, fs) | 1.00, the pair from one unit | 1.016 to 1.021 | sf against fs at equal supply, temperature and passives |
| supply, 1.62 V to 1.98 V | part of the rest | 1.012 to 1.016 | tt at 0 C high, 70 C low |
| temperature, 0 C to 70 C, beyond the coefficient | part of the rest | 1.012 to 1.030 | tt at 1.62 V, low and high |
| all together | below 1.5, 1.47 for 1 % of margin | 1.4498 | 1179.7 Hz at fs_1v98_70c_low over 813.7 Hz at ss_1v62_0c_high |

- The threshold-gap term is about half the hand figure. I_P moves -2.0 % to -2.3 % at ss and +1.9 % to
  +2.3 % at ff (ptat block bench, the note on the one-unit PTAT pair), and the rest of the channel moves
  f0 about 1 % back. That part was not taken apart by block.
- The skewed corners now move f0 by about 1 % either way, while I_P stays within 0.2 % of tt, so the PTAT
  does not cause it. The kit moves the pfet threshold by 37 mV at sf and fs, and the bias and core pfets
  are the likely source, which no block run has confirmed.
- f0 rises with temperature by 1.2 % (low passives) to 3.0 % (high passives) from 0 C to 70 C. The
  resistor's coefficient depends on Rs (-2620 ppm/K at high Rs, -2320 ppm/K at low), while the
  cancellation is fixed at about -2470 ppm/K, which accounts for +1.0 % and -1.0 % of that. The native
  gates lose about 1 % of their capacitance over the range (attempt 2), about half of the rest.

## Attempts

All figures have the resistor's coefficient applied through temp_c. Attempts 1 to 3 were made on three
paired corners only (tt, slow and fast). Their account said that the f0 row was met at every corner. That
held for those three alone: the same design read 768.7 Hz at sf_cold and 1251.5 Hz at fs_hot, and 1217.7 Hz
and 788.3 Hz with ss and ff against the other passive corner (ac bench, extracted core). Attempts 4 to 7
were measured at the five locked corners and, for the last, over the whole grid.

| design | tt | slow | fast | sf_cold | fs_hot | run |
|---|---|---|---|---|---|---|
| first cut, 93 % MIM, first PTAT | 1006 Hz | 725 Hz | 1480 Hz | | | ac bench, schematic |
| 2 alone: 74 % native gate, first PTAT | 959 Hz | 748 Hz | 1300 Hz | | | ac bench, schematic |
| 1 and 2, drawn core | 922 Hz | 775 Hz | 1115 Hz | | | ac bench, extracted core |
| 1, 2 and 3 (landed before) | 974 Hz | 818 Hz | 1178 Hz | 768.7 Hz | 1251.5 Hz | ac bench, extracted core |
| 4: node 2's mirror at 128 um2 | 984.5 Hz | 827.1 Hz | 1190.0 Hz | 776.9 Hz | 1264.2 Hz | ac bench, extracted core |
| 5: and the MIM share at 0.07 | 975.3 Hz | 839.0 Hz | 1153.4 Hz | 785.5 Hz | 1230.4 Hz | ac bench, extracted core |
| 6: and the PTAT pair from one unit | 972.2 Hz | 817.1 Hz | 1183.7 Hz | 819.5 Hz | 1184.6 Hz | ac bench, extracted core, `build/sim/merged_ac` |
| 7: and centred on the grid (kept) | 968.0 Hz | 813.7 Hz | 1178.7 Hz | 816.0 Hz | 1179.7 Hz | ac bench, extracted core, `build/sim/centred_ac` |

### Attempt 1: a PTAT whose resistor voltage cancels the coefficient

The resistor alone spans 1.60 with its coefficient, more than the limit, and a positive-TC resistor in
series cannot cancel it (the kit's n-well and isolated p-well resistors move about 27 % with the same res
corner). A third path was therefore added in parallel with the PTAT's wide side: regular unit tops over a
low-threshold nfet. Its threshold sits about 0.1 V below the regular devices', so it weakens against them
as the temperature rises, and V_R rises by about 700 ppm/K to 890 ppm/K instead of U_T's 3350 ppm/K.

- The diode side was made of narrow W = 2, L = 10 devices, whose threshold the kit moves further, so that
  they offset the low-threshold device's extra 4 mV at ss and ff. That sized a device against the kit's
  corner shifts, and at sf and fs, where both thresholds move together, the offset stood alone (attempt 6).
- Risk: the cancellation rests on the gap between the two thresholds, which no kit run varies. Its
  sensitivity is measured below.

### Attempt 2: three quarters of C in gate oxide

Each state node got 54 native thick-oxide nfets (nfet_03v3_nvt) beside three 31 um MIM squares, with gate
on the state and source, drain and body on VSS. At the state's 0.27 V to 0.37 V they are inverted, and one
unit's capacitance moves under 0.5 % between corners (C-V deck of one unit). Thin-oxide pfets inverted
from VDD moved -7 % at 1.62 V and 0 C and coupled the supply into the states, and pfets in accumulation on
VSS lost 10 % to 30 % at ff and 70 C, so neither was kept. THD at m = 0.5 moved from 0.234 % to 0.225 % at
tt (thd bench, schematic), and the supply current did not change.

### Attempt 3: centring on the paired corners

The resistor went from 1618 um to 1535 um so that slow and fast had equal margins, 2.2 % and 1.9 %. The
grid was not run, and the design missed at the skewed and crossed corners above.

### Attempt 4: node 2's mirror at 128 um2

Node 2's E+ mirror sets f0 and Q through the square root of its gain, and at 32 um2 it carried about four
times the current spread of the E cells. Each side is now one W = 32, L = 4 device drawn as four
interdigitated fingers with a dummy at each end. Its pole fell to about 25 kHz and raised Q to 2.215, and
the damping sink now carries 1/16 more to restore it (the note on node 2's larger mirror). Q reads 2.060 to
2.080 over the five corners (ac bench, extracted core).

### Attempt 5: MIM share near 0.07

Each node keeps one 28 um MIM square (1.59 pF at nominal camimc) and five rows of native gate, 54 fingers
of W = 26, L = 0.9 (6318 um2, about 19 pF). s is 0.069 at node 1 and 0.068 at node 2, against 0.26. C1 and
C2 are 22.95 pF and 23.28 pF, against 22.75 pF and 23.04 pF (core block bench, tt, extracted core). The
slow-to-fast span fell from 1.44 to 1.37, but sf_cold and fs_hot still missed. The cost is in
distortion: BP THD at m = 0.5 rose from 0.21 % to 0.35 % at tt, 0.39 % at slow and 0.32 % at fast (thd
bench, extracted core, `make sweep` after attempt 7), against a limit of 1 %. Its cause was not taken apart.

### Attempt 6: the PTAT pair from one unit

The diode side is now one unit of M2 (two W = 10, L = 5 devices in series), so that a threshold shift
common to the nfets cancels. M2 has three units and the low-threshold device is W = 6, L = 20, which
restores the coefficient (the note on the one-unit PTAT pair). I_P at sf and fs stays within 0.2 % of tt.
With attempts 4 and 5 the span over the whole grid is 1.4497 (817.1 Hz to 1184.6 Hz, ac bench over the
grid, extracted core, `build/grid1`).

### Attempt 7: centring on the grid

The resistor went from 1535 um to 1541.4 um, which scales I_P by sqrt(800 x 1200/(817.1 x 1184.6)) = 0.9959
and puts the extremes of the grid at equal margins. I_P is 5.03 nA at tt (ptat block bench, schematic).
The test prediction's constants were refitted to C = 23.1 pF (the mean of C1 and C2 above) and n = 1.394
(testmode bench, tt, extracted core).

## Mismatch

| design | sigma(f0)/f0 | run |
|---|---|---|
| landed before (attempt 3) | 0.0210 | ac bench, 30 samples at tt, extracted core |
| attempt 4 | 0.0177 | same |
| attempt 5 | 0.0166 | same |
| attempt 7 | 0.0186 | same, `build/sim/samples_centred` |
| attempt 7 with each bias copy its own instance (kept) | 0.0152 | same, `build/sim/samples_bias` |
| the same with the PTAT pair doubled (not kept) | 0.0186 | same, `build/sim/samples_bias_x2` |

- The bias block's copies were m = 2 to m = 8 instances, and copies made with m= share one mismatch draw.
  Drawn as one instance a unit, as they are laid out, each draws its own, and sigma(f0)/f0 reads 0.0152.
  The target of 0.015 is missed by 0.0002, well inside the roughly +-13 % to which 30 samples give sigma.
- Doubling the PTAT pair (two diode units, six M2 units, ten tops, two low-threshold devices) halves the
  current density in every pair device. I_P fell 2 % and ip_r25_ut bowed by 1.3 % over 0 C to 70 C, and
  sigma(f0)/f0 did not fall within the sampling spread, so it was not kept.

## Threshold-gap sensitivity

A copy of the design with a voltage source in series with the low-threshold gate (a one-off patched copy,
not a switch in the product) reads, on the ac bench with the extracted core:

| gate source | slow | tt | fast |
|---|---|---|---|
| none | 813.7 Hz | 968.0 Hz | 1178.7 Hz |
| +5 mV | 833.6 Hz | 993.0 Hz | 1208.7 Hz |
| -5 mV | 792.9 Hz | 942.6 Hz | 1148.2 Hz |

That is 0.49 %/mV to 0.53 %/mV, against 0.58 %/mV for the landed design (1215.0 Hz at fast and 796.4 Hz
at slow). The threshold of the low-threshold implant against the regular one is not varied by any kit run,
so this term is recorded, not designed down: a gap 3.3 mV away from the kit's in silicon uses up the grid's
1.69 % of margin.
