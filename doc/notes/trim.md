# f0 trim

The PTAT resistor has a fixed part of 42 units and five binary parts (16, 8, 4, 2 and 1 units) that
TRIM4 to TRIM0 short when high. Code k leaves 73 − k units, so f0 scales as 55/(73 − k) from the default
code 18, from 0.753 of the default f0 at code 0 to 1.31 at code 31. The tester reads ITEST, predicts f0
and writes the code that brings it nearest 1 kHz. The trim removes the global spread of process,
passives and threshold gap, which ITEST sees, and leaves the core's own mismatch, which it does not.

## Procedure

The tester works at 27 °C and 1.8 V, at the part's own process and passives:

1. Assert TEST_EN, hold the ITEST pad at 0.9 V, apply code 18 and read ITEST.
2. Predict f0 = ITEST/(RATIO · 2π · C · n · U_T) with U_T at 27 °C and the constants of the test mode's
   prediction.
3. Choose the code whose scaled prediction, f0 · 55/(73 − k), lies nearest 1 kHz, within 0 to 31. A tie
   goes to the lower code.
4. Apply it and read ITEST again. If this second prediction lies more than half a step from 1 kHz (the
   step to the neighbouring code toward 1 kHz), move one code that way. No code is moved past 0 or 31.

## Bench

The trim bench (`benches/trim.py`) is a command bench. It writes one ngspice deck with the channel
fixture and runs the whole procedure in that one run, because a run is one mismatch sample and keeps it
across `alterparam` and `reset`. We checked that on sample 1 at tt: ITEST read before any reset, after a
reset, and after moving to code 25 and back was the same to all 13 printed digits. The code choice is in
`python/spilda/trim.py`, both as Python and as the control-language text that the deck runs.

| phase | condition | TEST_EN | code | result |
|---|---|---|---|---|
| first | 27 °C, 1.8 V | high | 18 | ITEST, prediction, first code |
| second | 27 °C, 1.8 V | high | first code | ITEST, prediction, final code |
| test | 27 °C, 1.8 V | low | final | AC, f0_test_hz |
| corner | corner's own supply and temperature | low | final | AC, f0_hz |

Every phase starts with `alterparam` and `reset`, sets the simulator's temperature, returns the signal
source to the input node's voltage and takes the operating point, which the post checks as every channel
bench does. A reset puts the simulator back to the corner's `.temp`, so `option temp` must follow each
reset, not precede it. Set before the reset, it was lost without any message. Two probe resistors print
the temperature that each phase really ran at, one with tc1 = 1 %/K against the simulator and one sized by
temp_c, and the post fails when either or the supply differs from what the phase asked for.

The post computes f0 from the BP output with the ac bench's band-pass fit, predicts f0 again from both
ITEST readings and chooses the codes again in Python. It fails when the deck predicted or chose otherwise.
It prints `code`, `f0_test_hz`, `error_test_pct`, `f0_hz` and `error_pct` (both errors are magnitudes
against 1 kHz), with the first code, both readings and both predictions. A run takes 25 s to 43 s on one
core.

Three project rows judge the bench: `trim_test` (error_test_pct at most 3 %), `trim_corner` (error_pct at
most 5 %) and `trim_spread` (sigma/mean of f0_test_hz over 30 samples at tt, at most 0.02).

## Results at the locked corners

Trim bench, extracted core, no mismatch, at the five locked corners, with the cascoded test path of four
diode units and 200 output units (the note on the test path):

| corner | prediction at 18 | first code | second prediction | code | f0 at 27 °C, 1.8 V | error | f0 at the corner | error |
|---|---|---|---|---|---|---|---|---|
| tt | 969.1 Hz | 20 | 1006.6 Hz | 20 | 1006.2 Hz | 0.62 % | 1006.2 Hz | 0.62 % |
| slow | 820.7 Hz | 28 | 1008.2 Hz | 28 | 1010.2 Hz | 1.02 % | 996.8 Hz | 0.32 % |
| fast | 1169.4 Hz | 9 | 1001.5 Hz | 9 | 997.9 Hz | 0.21 % | 1011.4 Hz | 1.14 % |
| sf_cold | 838.7 Hz | 27 | 1006.9 Hz | 27 | 991.9 Hz | 0.81 % | 977.3 Hz | 2.28 % |
| fs_hot | 1146.2 Hz | 10 | 997.3 Hz | 10 | 1012.5 Hz | 1.25 % | 1028.9 Hz | 2.89 % |

Both rows are met at every corner. The error at the test condition is mostly the prediction's own error
there (f0_test over the second prediction, −1.49 % at sf_cold, +1.52 % at fs_hot, under 0.4 % at the
others), which the note on the test path traces to the state capacitance. The move to the corner's own
supply and temperature adds −1.47 % to +1.62 %, in the same direction as the prediction's error at
sf_cold and fs_hot, which is why fs_hot is the worst corner. No corner needed the second reading's
correction. The codes and f0 are the same as with the earlier, uncascoded test path, whose first
predictions differed by up to 0.6 %.

The whole grid, untrimmed and trimmed, is in the note on the crossings.

## Mismatch

Over 30 samples at tt (trim bench, extracted core, 30 seeded samples) f0_test has a mean of 996.7 Hz and
a sigma/mean of 0.0155, inside the 0.02 of `trim_spread`. It runs from 966.7 Hz to 1030.7 Hz, the codes
from 18 to 21, and one sample took the correction. Seven samples lie more than 2 % from 1 kHz at the test
condition and two more than 3 % (the worst 3.33 %). `trim_test` judges the part without mismatch, so it
does not see those samples. What the trim cannot remove is the core's own mismatch (E cells, mirrors, C),
which ITEST does not see, and the test path's own, which it writes into f0.

With the first test path (one diode of 32 um2, an output of 50 units) the same bench gave a sigma/mean
of 0.0250 and 9 of 30 samples beyond 3 %, the worst 5.58 %, which missed the row. The test path's
mismatch was written into f0 (the design review, finding R24). The diode of four units and the output of
200 units brought it to 0.0135, with the output netlisted as 200 instances. Netlisted as one instance
with mult = 200 (the note on the test path), the seeded draws fall on other devices and the same bench
gives the 0.0155 above (run with `signoff sim`, the tool's own seeds).

## Supply current of a trimmed part

A part trimmed to 1 kHz at tt takes code 20 and draws 208.6 nA, against 200.8 nA at the default code
(idd bench, tt, extracted core, `--at trim_code=18,20`). The idd row stays judged at the default code.

## Planted fault

`tests/faults/trim_weights.patch` swaps the gates of the 8-unit and 4-unit switches. Codes whose bits 3
and 2 are equal, the default among them, give the same circuit, so no row judged at the default code sees it,
and every other code lands 4 units from its place. With the fault the tester lands on other codes at four
corners, and the one-code correction cannot make up 4 units (trim bench, extracted core, patched copy,
first test path):

| corner | code, clean | code, fault | f0 at 27 °C, 1.8 V, fault | error | error at the corner |
|---|---|---|---|---|---|
| tt | 20 | 19 | 987.2 Hz | 1.28 % | 1.28 % |
| slow | 28 | 28 | 1010.2 Hz | 1.02 % | 0.32 % |
| fast | 9 | 10 | 952.8 Hz | 4.72 % | 3.46 % |
| sf_cold | 27 | 28 | 1014.4 Hz | 1.44 % | 0.08 % |
| fs_hot | 10 | 11 | 965.9 Hz | 3.41 % | 1.86 % |

`trim_test` catches it at fast and fs_hot, so the fault's entry names that row. signoff's own run of that
row on the patched copy failed (4.72 % at fast) and passed on the clean tree. With the cascoded test path
the patched copy reads the same at fast (4.72 %, code 10) and fs_hot (3.41 %, code 11) (trim bench,
extracted core, patched copy).
