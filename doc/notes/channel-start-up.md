# Channel start-up

The PTAT starts within 0.24 ms of a 100 us supply ramp at every corner (startup bench, schematic), but the two state nodes take longer. At tt the LP state rises to about 0.45 V within 2 ms while the BP state stays near 0 V, and the LP output then sinks over 250 nA. Both states reach their operating point only between 5 ms and 10 ms (function bench, tt).

- Cause: the E+ mirror charges the LP capacitor as soon as the bias runs, before the BP state has risen, and the LP node must then be discharged by its reference E- cell and the leak of I_O/130 described in the note on the latched LP state. Without the leak this is the path into the latched state.
- The startup bench now also prints the last time either state lies more than 5 mV from its final value: 7.6 ms at tt, 4.6 ms at slow and 3.7 ms at fast. The specification's start-up row is the PTAT's, and no row holds the states' settling.
- The supply-current bench averages from 12 ms to 14 ms, after the states have settled, and the function bench reads its tone after 15 ms.

## Preset of the states

We traced the late settling to the order in which the bias lines arrive. The nfet side of the bias (NB) runs as soon as the PTAT does, but the pfet master line PM slews across the gates of every PB copy with I_O alone, so VREF, I_B, the cascode line VCN and the log device's I_O arrive only 1 ms (fast) to 2 ms (slow) after the ramp. Meanwhile the damping sink holds VBP at 0 V, and the log loop winds VIN up to about 1.1 V because the input cascode is still off.

- When VCN rises, the wound-up VIN drives node 1's input E+ cell hard and both states overshoot to about 0.45 V. At tt VBP then falls back to 0 V while VLP stays high, because the E- cell from VLP, with S1 at 0 V and IB1 at the rail, holds node 1 down. Node 1 is let go only after VLP has drifted down through its reference E- cell and the leak, between 5 ms and 9 ms. The outcome depends on the exact timing, which is why it moved with the ramp time and the integration method.
- Fix: the cell `state_start` ties VBP and VLP to VREF through two small nfet switches while a node lifted by a MIM from VDD is high. VREF is exactly the states' DC value (X_1 = X_2 = X_R), so the held states need not move when the switches open. Only a long nfet on VREF discharges the lifted node, so the switches open 0.5 ms (fast) to 1.7 ms (slow) after VREF has settled, for ramps of 10 us to 1 ms.
- Once released, the switches sit between nodes a few mV apart with their gates at VSS. They add about 1 fF and at most 0.13 pA (fast) to each state, and nothing to the supply current.

Figures from the startup bench on the schematic with the five-device PTAT mirror, t_states_ms counted from the end of the 100 us ramp:

| corner | t_states_ms before | t_states_ms after | t_start_ms after | peak_output_na after |
|---|---|---|---|---|
| tt | 7.31 | 1.53 | 0.20 | 2010 |
| slow | 4.35 | 3.15 | 0.23 | 24 |
| fast | 4.29 | 1.11 | 0.18 | 1544 |

- Over 30 samples at tt, t_states_ms went from 5.81 to 8.91 ms (sigma 0.61 ms) before to 1.47 to 1.96 ms (sigma 0.10 ms) after. The final states lie within 3.6 mV of VREF in every sample, so the step at release stays inside the 5 mV band.
- Ramps of 10 us and 1 ms gave 1.34 ms and 1.56 ms at tt, 3.14 ms and 3.39 ms at slow, and 1.06 ms and 1.03 ms at fast after the ramp. Trapezoidal integration gave the same figures within 0.01 ms.
- With the LP leak (bias XNL1 to XNL8) removed, the states still settled in 1.49 ms, 3.10 ms and 1.08 ms. The start-up no longer needs the leak, but the operating point of the AC bench still does, because the preset is inert at DC.
- The LP output's peak sink during start-up fell from 196 nA to 53 nA at tt. The HP output still sinks up to 2.0 uA at tt and 1.5 uA at fast, above 100 nA for 0.2 ms to 0.25 ms as VCN rises, from its expander on the wound-up VIN. That peak is set by the log loop and the bias order, not by the states.
- The ac, thd and function figures moved by less than 0.01 dB, 0.001 % of THD and 0.03 % of Q. The Q shift comes from the simulator's gmin of 1 pS on the switches' junctions. With gmin = 1e-15 S, Q was equal before and after.
