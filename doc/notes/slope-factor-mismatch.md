# LP gain and HP null limited by the slope factor

At tt the LP gain below f0 is about -0.4 dB and the HP output at f0/10 is about -30 dB, where the ideal filter gives +0.1 dB and -40 dB (ac bench, schematic).

- Cause: in the kit's models the weak-inversion slope factor rises with current density. A grounded TU at 2 I_O (9.4 nA, V_GS = 0.34 V) has n = 1.494, and an E-cell device at its own density (V_GS = 0.265 V) has n = 1.463. The translinear loop then works in powers of 1.02 to 1.03 of the currents, and with the LP state at twice the input's DC current the LP gain comes out about 5 % low. Body effect plays no part, because every translinear device has its body on its source.
- The density ratio between the grounded devices and the E cells is what sets the source-node voltage V_s = n U_T ln(ratio), so it cannot be removed without removing the followers' headroom.
- Tried: a TU of W = 32 (half the density). LP gain at 10 Hz went from -0.45 dB to -0.38 dB and the HP null from -29.9 dB to -32.2 dB, but V_s fell from 79 mV to 53 mV and the THD at m = 0.5 doubled, from 0.20 % to 0.40 % (ideal log input, tt). The W = 16 unit was kept.
- The HP null is held by its own row at -26 dB. A replica source node for the grounded devices, which the Spilda architecture (Signal path) names as a fallback, would remove the density difference; it is not built.

# Grounded units at L = 4

Under mismatch the HP output at f0/10 spread from -47 dB to -16 dB over 30 samples at tt, with the grounded units drawn as one W = 16, L = 2 device (32 um2).

- Fix: every grounded translinear unit (log device, reference diode, expanders, the cascode line's diode) is four W = 8, L = 4 devices, 128 um2 at the same W/L. The longer device's slope factor is about 1 % lower at equal density, which offsets part of the density difference above.
- Result at tt (core block bench): the input exponent went from 1.011 to 1.000 and the LP one from 1.019 to 1.008, the LP DC gain from 0.964 to 0.971, and the HP null from -30.3 dB to -32.4 dB (ac bench). f0 moved from 1027 Hz to 1001 Hz and THD at m = 0.5 from 0.19 % to 0.23 %. The source nodes fell from 80 mV to 68 mV.
- The worst of 30 mismatch samples still reads -18.5 dB at f0/10. Larger E+ mirrors in the core (W = 16, L = 8) and a larger HP mirror (W = 32, L = 16) were each tried and left that sample at -18.7 dB and -18.3 dB, so neither was kept. The HP null under mismatch is not a row of the specification and is recorded here as a weakness.

# HP null under mismatch, with the drawn core

With three quarters of C in native gates, the new PTAT and the core extracted, the HP output at f0/10 over
the 30 mismatch samples of the sign-off run at tt reads -20.5 dB at worst, -30.0 dB on average with a
spread (one sigma) of 7.0 dB, and -46.8 dB at best, against -32.3 dB nominal (ac bench, tt, extracted
core). No row holds it; it is a figure of the datasheet.
