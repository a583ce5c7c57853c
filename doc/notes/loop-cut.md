# Input loop read through a right-half-plane pair

The loop bench gave a phase margin of -57.5 deg for the input compressor's loop at tt, after the PTAT and
the start-up preset changed, while slow and fast read 58.5 deg and 56.2 deg (loop bench, extracted core).
The channel showed no sign of it: the thd and function benches at tt settle to clean tones.

- Cause: the loop was cut at the follower's gate. The opened circuit then still contains a positive loop,
  from IIN through the integrator's input device to DRIVE and back to IIN through the proportional
  capacitor XCFWD. At tt its gain exceeded one, and the opened circuit had a pair of poles in the right
  half plane at about 124 Hz. The loop gain's phase rose through +180 deg there (resolved in 40 points,
  so it is no unwrapping error), and the margin taken from the unwrapped phase at 40 kHz came out
  negative although the closed loop is stable. A margin read this way holds only for an opened circuit
  with no poles in the right half plane.
- Fix: the bench cuts the input loop at the gate of the integrator's input device (XMIN). Both the main
  path and the proportional path then start at the cut, and the only loop left in the opened circuit (IIN
  through XCFWD, the follower and the log device) is negative. The return ratio is a smooth integrator
  with a crossover near 4.8 kHz, and the margin reads 80.0 deg at tt, 81.5 deg at slow and 78.0 deg at
  fast (loop bench, extracted core). The followers' margins, at 64.9 deg to 69.4 deg, set the row.
