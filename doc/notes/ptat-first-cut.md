# PTAT sizing

- The resistor came out at 13.0 Mohm (1767 um of res_xhigh_po, w = 0.35) for 4.8 nA at tt, not the 11.2 Mohm of U_T ln 8 / I_P. The kit's models put 1.16 U_T ln 8 across it, because their weak-inversion slope factor (about 1.43) exceeds their body-effect slope (1 + gmbs/gm, about 1.27). The bench check of a running PTAT allows 30 %, and this uses 16 % of it.
- Mirrors of three W = 2, L = 20 devices in series (120 um2) gave sigma(I_P) = 1.52 % over 30 samples. A series stack matches less well than its area suggests. Five in series (200 um2) gave 1.15 %.
- The nfet pair's weak-inversion Early voltage is about 9 V even at L = 20. Each pair unit is two W = 10, L = 5 devices in series, which halves the drain-voltage error at the same gate area.
- In ngspice the res_xhigh_po body makes no noise in .noise; only the segments' end resistances do (1.9 nV/rtHz against 145 nV/rtHz for 4kTR on one 176.7 um segment). The dr figure leaves out the resistor's noise for that reason. Because the PTAT current sets every bias current together, we expect its noise to modulate f0 more than it adds to the output, but that was not simulated.

# PTAT with the coefficient path

The PTAT now cancels the resistor's coefficient, as recorded in the note on f0 at the corners (attempt 1).
Several figures above changed with it (ptat block bench, schematic, tt):

- The resistor is 1535 um (ten 153.5 um segments at 25 C) for I_P = 5.06 nA, which centres f0.
- V(src) is about 1.06 U_T ln 8 at 27 C, 1.13 at 0 C and 0.95 at 70 C.
- The mirrors are eight W = 2, L = 20 devices in series per side (320 um2), and sigma(I_P) over 30
  samples is 1.07 %.
- The dr bench now adds the resistor's thermal noise, which .noise leaves out of the kit's body.
