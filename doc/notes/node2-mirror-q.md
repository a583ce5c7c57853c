# Q raised by node 2's larger mirror

Node 2's E+ mirror (XMP3, XMP4) sets most of σ(f0), so each side grew from W = 8, L = 4 (32 µm²) to W = 32, L = 4 (128 µm², four fingers), drawn AABBBBAA with a shorted dummy at each end. Node 1's mirror carries only the input and reference terms, so it stays at 32 µm².

- Cause: four times the gate area moves the mirror's pole from about 100 kHz to about 25 kHz. Its phase lag at f0 takes about 0.03 off 1/Q, and the ac bench (tt, extracted core) went from Q = 2.082 and f0 = 974.3 Hz to Q = 2.215 and f0 = 984.1 Hz.
- Fix: the damping sink in the bias block carries 1/16 more (W = 8.5 instead of 8, L = 20), which puts 0.031 back on 1/Q. The lag goes as the mirror's gate over C, both mostly gate oxide, and as the ratio of two weak-inversion slope factors, so the same correction holds at every corner. With it the ac bench gives Q = 2.069 at tt and 2.060 to 2.080 over the five corners (extracted core).

| run (ac bench, extracted core, 30 mismatch samples at tt) | σ(f0)/f0 |
|---|---|
| mirror at 32 µm² a side | 0.0210 |
| mirror at 128 µm² a side | 0.0177 |
| mirror at 128 µm², MIM share 0.07 | 0.0166 |

The mirror alone does not reach 0.015, and 30 samples give σ only to about ±13 %. The bias copies of I_B were m = 8 instances, so one shared draw in simulation. Drawn as one instance a unit, with the PTAT pair from one unit and f0 centred, σ(f0)/f0 reads 0.0152 (the note on f0 at the corners, Mismatch).
