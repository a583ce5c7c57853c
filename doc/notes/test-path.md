# Test path

The tester reads ITEST at 27 C and 1.8 V and predicts f0 = ITEST/(100 x 2 pi x C x n x U_T), and the
trim code is chosen from that prediction. Any error of the prediction at the test condition therefore
goes straight into trimmed f0, and the test path has to follow I_O as closely as the copies that set f0.

## Design

- The private copy of 2 I_O (four PB units) has two PC cascodes from VCP, as the f0 copies have
  (XCB1, XCB2, XCREF). Its drain now sits at the PB master's drain, 0.3 mV from the f0 copies' at ss,
  1.62 V and 0 C.
- The test diode is four TUs (W = 8, L = 4, 128 um2 together) at I_O/2 each, and the output is 200 TUs
  at the same density, so the ratio stays 50 and ITEST = 100 I_O. Each diode unit is its own
  instance. The output is one instance with m = 200 and mult = 200 (its 50 cascodes likewise with
  mult = 50); see the netlisting of the output below.
- The diode's drain sits under a replica cascode, and the diode's gate is taken above it (ITM). The
  replica and the 50 output cascodes carry 2 I_O each from VCN, so the diode's drain matches the
  output's. ITM is then one V_GS above VSS instead of two, which gives the private copy's cascode room
  at 1.62 V and 0 C.
- The cascodes are W = 2, L = 4. The replica then keeps about 0.1 V across it under ITM, and its drain
  sits about 3 mV below the output's, where the output cascodes see the pad.
- The enable switch and the wire loads are unchanged. The test mirror has a VCN port.

Node voltages at 1.62 V, 0 C and high passives (testmode bench, extracted core, ITEST enabled):

| node | ss | sf |
|---|---|---|
| private copy's drain (QTM) | 0.696 V | 0.674 V |
| ITM, the diode's gate | 0.375 V | 0.334 V |
| room for the private copy's cascode | 0.32 V | 0.34 V |
| diode's drain (DR) | 0.268 V | 0.230 V |
| output's drain (OD) | 0.271 V | 0.233 V |

## Netlisting of the output

The output was first netlisted as 200 instances, and the dr bench's transients then took 1751 s at fast
(dr bench, fast, extracted core, one ngspice thread, beside one other such run on an otherwise idle
8-core machine), within a minute of signoff's 30-minute limit for a run. The kit divides each instance's
mismatch by sqrt(l w mult), so one instance with m = 200 and mult = 200 draws the spread of 200
independent units' sum; m alone would give the sum a single unit's spread. The same dr run, beside the
first, then took 1246 s with the same figures (46.808 dB, THD 1.0114 % at index 0.808).

A plain ngspice deck (kit's tt_mm, one W = 8, L = 4 nfet at V_GS = 0.6 V, V_DS = 0.9 V, 60 seeds,
a one-off run outside the repository) gave the drain current of 200 separate units a mean of 309.945 uA
and a sigma of 0.465 uA, and one instance with m = 200, mult = 200 a mean of 309.909 uA and a sigma
of 0.483 uA. With 60 seeds a sigma is known to about 9 %, so the two agree.

Because the seeded draws now fall on other devices, the trim bench's 30 samples are a new draw:
sigma/mean 0.0155 against 0.0135 before (the note on the trim).

The output stage (exp_out) and the log input (log_in) still netlist their copies of 2 and 4 units with m
alone, so each such copy draws one unit's mismatch, sqrt(m) times that of the units drawn. Their share
of the mismatch rows is overstated by that much. It was left as it is, on the safe side of those rows.

## Prediction at the test condition

Signed error is predicted over measured f0, less 1. Every figure is from the testmode bench on the
extracted core, at the grid's corners `<process>_1v62_0c_<low|high>` run with `--at vdd=1.8 --at temp=27
--at temp_c=27`. Before is the design as it stood before this change, with n = 1.394. After is the
cascoded test path with n = 1.385.

| process | passives | ITEST before | f0 before | predicted before | error before | ITEST after | f0 after | predicted after | error after |
|---|---|---|---|---|---|---|---|---|---|
| tt | low | 597.63 nA | 1151.12 Hz | 1142.00 Hz | -0.79 % | 594.96 nA | 1151.12 Hz | 1144.29 Hz | -0.59 % |
| tt | high | 440.55 nA | 834.69 Hz | 841.84 Hz | +0.86 % | 436.78 nA | 834.69 Hz | 840.06 Hz | +0.64 % |
| ss | low | 582.01 nA | 1137.72 Hz | 1112.15 Hz | -2.25 % | 581.58 nA | 1137.72 Hz | 1118.56 Hz | -1.68 % |
| ss | high | 428.76 nA | 824.53 Hz | 819.31 Hz | -0.63 % | 426.71 nA | 824.52 Hz | 820.69 Hz | -0.46 % |
| ff | low | 613.02 nA | 1162.95 Hz | 1171.40 Hz | +0.73 % | 608.01 nA | 1162.95 Hz | 1169.39 Hz | +0.55 % |
| ff | high | 452.18 nA | 843.75 Hz | 864.07 Hz | +2.41 % | 446.62 nA | 843.75 Hz | 858.99 Hz | +1.81 % |
| sf | low | 598.29 nA | 1142.15 Hz | 1143.26 Hz | +0.10 % | 593.98 nA | 1142.14 Hz | 1142.41 Hz | +0.02 % |
| sf | high | 441.04 nA | 827.88 Hz | 842.77 Hz | +1.80 % | 436.06 nA | 827.88 Hz | 838.68 Hz | +1.30 % |
| fs | low | 596.93 nA | 1161.27 Hz | 1140.66 Hz | -1.77 % | 595.95 nA | 1161.27 Hz | 1146.20 Hz | -1.30 % |
| fs | high | 440.03 nA | 842.40 Hz | 840.85 Hz | -0.18 % | 437.52 nA | 842.40 Hz | 841.48 Hz | -0.11 % |

The error now spans -1.68 % to +1.81 %, against -2.25 % to +2.41 %. With the trim's quantisation of
about +-1.2 % that is -2.9 % to +3.0 % before the bow of R26, at the edge of the trimmed budget of +-3 %
at the test condition. What remains is traced below to the state capacitance, which no DC reading sees.

## ITEST over supply

ss and sf, 0 C, high passives (testmode bench, extracted core, grid corners `ss_1v62_0c_high`,
`ss_1v98_0c_high`, `sf_1v62_0c_high`, `sf_1v98_0c_high`):

| corner | ITEST before, 1.62 V | 1.98 V | change | ITEST after, 1.62 V | 1.98 V | change | f0 change |
|---|---|---|---|---|---|---|---|
| ss, 0 C, high | 377.2 nA | 397.5 nA | +5.38 % | 387.37 nA | 393.09 nA | +1.48 % | +1.51 % (814.76 Hz to 827.10 Hz) |
| sf, 0 C, high | 387.27 nA | 408.03 nA | +5.36 % | 394.53 nA | 400.64 nA | +1.55 % | +1.60 % (817.11 Hz to 830.15 Hz) |

ITEST now moves with supply as f0 does, within 0.05 %.

## Terms that move f0 but not ITEST

We traced them on one-off copies of a run, outside the repository. In the kit's continuous models a FET
corner moves each device type's threshold (delvto from the sw_vth0 parameters), the oxide thickness
only through the overlap capacitances, and CD and junctions by small amounts. A copy of the kit's
device subcircuits with renamed threshold parameters lets one block, or one device type, take a
corner's threshold shift while everything else stays at tt. A run at the corner with one parameter set
back to tt isolates the oxide. Each figure below is the change of predicted over measured f0 against
tt, at low passives, 27 C and 1.8 V (testmode bench, extracted core).

| moved alone | ss before | ss after | sf before | sf after |
|---|---|---|---|---|
| pfet_01v8 thresholds, every block | -0.09 % | 0.00 % | -0.34 % | +0.01 % |
| pfet_01v8_lvt thresholds, every block | +0.02 % | 0.00 % | +0.04 % | 0.00 % |
| nfet_01v8 thresholds, every block | -0.07 % | +0.35 % | +0.05 % | -0.74 % |
| nfet_01v8_lvt thresholds (the PTAT's coefficient path) | 0.00 % | -0.14 % | 0.00 % | +0.15 % |
| native (nfet_03v3_nvt) thresholds | -0.58 % | -0.58 % | +0.97 % | +0.97 % |
| thick-oxide thickness (sw_tox_hv_corner) | -0.78 % | -0.78 % | none at sf | none at sf |
| the whole corner | -1.47 % | -1.10 % | +0.90 % | +0.62 % |

By block, with all of one block's thresholds moved, the test mirror carried -0.33 % at ss and +0.60 % at
sf before, and -0.01 % and +0.03 % after. Such block runs split matched sets that span blocks (VCN and
VCP against the core's cascodes), so the table above, by device type, is the attribution we use.

- Private copy's Early voltage. The uncascoded copy's drain sat on two nfet V_GS (0.87 V at ss, 1.62 V,
  0 C), so ITEST moved with the supply, with the pfet threshold against the master's V_SG (-0.34 % at sf),
  and with the nfet threshold through its drain. The cascode from VCP removed it: the pfets now move
  ITEST and f0 together within 0.01 %, and every block's threshold moves ITEST by 0.03 % at most.
- Native gate threshold. About 93 % of C is native gate at about 0.34 V, where its C-V curve still
  rises. The kit moves the native threshold by +27 mV at ss and -57 mV at sf, which moves C by -0.6 %
  and +1.0 %.
- State voltage. The states rest one E-cell V_GS above the source node, so they follow the nfet_01v8
  threshold. At sf, with every block but the PTAT moved, VBP falls from 337.7 mV to 310.7 mV and f0 rises
  0.56 % while ITEST moves 0.03 %. The current level does the same in a smaller way (the
  nfet_01v8_lvt row, where I_P moves 12 %). Before, the uncascoded copy's drain followed the same
  threshold and cancelled this term by chance.
- Oxide. The kit's thick-oxide corner thickens the oxide by 4.3 % at ss and thins it at ff only in the
  overlap and fringe capacitances (cgso, cgdo, cgsl, cgdl), which are large in the native gate's
  L = 0.9 fingers, the longest that the model bins. It moves f0 by 0.78 % with ITEST unchanged.
- MIM. The passive corner moves the MIM share of C, which gives the spread between low and high
  passives at tt (-0.59 % against +0.64 %).

To confirm that nothing else remains, a copy of the after design with both native gate arrays replaced
by fixed linear capacitors reads within 0.06 % of tt at ss, ff, sf and fs (testmode bench, extracted
core otherwise, low passives, 27 C, 1.8 V).

The pfet term and the test path's own threshold terms are removed. The native threshold, state
voltage, oxide and MIM terms are all terms of C, which a DC current cannot carry, and they stay in the
prediction's error. Removing them would take a state capacitance whose value does not depend on its
bias, or the native gate biased where its C-V curve is flat, which is a change of the drawn core and
was not made. The same holds in silicon for the whole gate oxide, about +-3.4 % of f0 for +-3.7 % of
oxide, which the trim cannot see either.

## Attempts

| design | ITEST at ss, 0 C, high, 1.62 V to 1.98 V | note |
|---|---|---|
| private copy cascoded, the replica stacked on the diode as before | 379.8 nA to 392.5 nA, +3.3 % | ITM at 0.869 V, above the 0.697 V of the f0 copies' drains at 1.62 V, so the cascode sat with 0.5 mV across it |
| diode's gate above a VCN replica, cascodes W = 8, L = 1 | 387.56 nA to 393.31 nA, +1.48 % | replica with 49 mV across it, the diode's drain 6 mV below the output's |
| the same, cascodes W = 2, L = 1 | 387.49 nA at 1.62 V | 87 mV across, drains 4.8 mV apart from the output cascodes' drain-induced shift |
| the same, cascodes W = 2, L = 4 (kept) | 387.37 nA to 393.09 nA, +1.48 % | drains 2.7 mV apart; ITEST 0.03 % from the attempt above |

All from the testmode bench, extracted core, grid corners `ss_1v62_0c_high` and `ss_1v98_0c_high`.

## Prediction constants

C stays 23.1 pF: C1 reads 22.93 pF and C2 23.26 pF (core block bench, tt, extracted core). n falls from
1.394 to 1.385, because the uncascoded copy ran 0.7 % high at tt (ITEST 507.25 nA before, 503.87 nA
after, f0 969.24 Hz, testmode bench, tt, extracted core).

## Other figures

Before and after, at the five locked corners unless stated (extracted core):

| figure | bench | before | after |
|---|---|---|---|
| f0 prediction error (locked limit 10 %) | testmode | 0.007 % (tt), 2.79 % (slow), 2.49 % (fast), 0.48 % (sf_cold), 0.38 % (fs_hot) | 0.014 %, 0.48 %, 0.58 %, 2.04 %, 2.84 % |
| f0 shift with TEST_EN high, largest | testmode | 3.6e-6 % | 1.7e-4 % (fast) |
| ITEST off, largest | testmode | 15.5 pA (fast) | 15.5 pA (fast) |
| ITEST settling to 1 % | testmode | 136 us (tt), 166 us (slow) | 324 us (tt), 380 us (slow) |
| f0, Q at tt | ac | 969.2 Hz, 2.066 | 969.2 Hz, 2.066 |
| f0, Q at slow | ac | 814.72 Hz, 2.072 | 814.72 Hz, 2.072 |
| supply current at tt | idd | 200.84 nA | 200.76 nA |
| states settled, worst corner | startup | 2.78 ms (sf_cold) | 2.81 ms (sf_cold) |
| states settled at tt | startup | 1.14 ms | 1.70 ms |
| supply rejection at tt, slow, sf_cold | supply | -5.92 dB, -3.24 dB, +2.27 dB | -6.01 dB, -3.31 dB, +2.24 dB |

- The errors at the locked corners include each corner's own supply and temperature, which the tester
  does not use. Before, the copy's supply term happened to offset the temperature term at slow and fast.
- ITEST settles more slowly because ITM now carries 204 unit gates, and the tester must wait about
  0.5 ms after the enable edge.
- The test path's mismatch under 30 samples was not run here. It belongs to the trim bench.
