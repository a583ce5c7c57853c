# Departures from the architecture

The landed design departs from the Spilda architecture in these points.

- I_P is set by the PTAT with its coefficient path, and the resistor length centres f0 on the grid of
  every corner that the specification's ranges allow. The architecture's budget of about 4.8 nA from
  U_T ln 8/R no longer holds.
- The native gate's share of C is 93 %, against the 40 % gate share in the architecture (Signal path).
  Thin-oxide pfet gates from VDD were tried and dropped (the design review, finding S9, and the note on
  f0 at the corners, attempt 2).
- The reference diode carries 2 I_O (K = 2), against I_O in the architecture (Signal path).
- The source nodes sit at 67 mV (core block bench, tt, extracted core), below the 110 mV that the
  architecture (Signal path) asks for. The followers' sinks work there as controlled sinks.
- The input node sits near 0.72 V at tt, not 0.45 V.
- The architecture gives the outputs a compliance of 0.6 V to VDD. That range was not swept.
- The states' preset (`state_start`), the LP leak and the HP output's DC part of 2 I_O are not in the
  architecture.
