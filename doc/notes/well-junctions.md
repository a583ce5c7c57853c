# Well junctions and the kit's diode models

With the E cells' p-well junctions first written as the kit's own diodes (pw2dn from each source node to
the deep n-well on VDD, ps2dn from the deep n-wells to the substrate), every operating-point bench at tt,
slow and fast failed: S1 sat at 0.4 mV and IB1 at 5 mV, a latched follower (ac bench, schematic).

- Cause: the kit's pw2dn model carries a series resistance of 0.9 nohm, and ngspice warned that its IKR is
  too small. With the diodes in place the operating-point search, through gmin stepping, settled in the
  follower's latched state, although the diodes carry only picoamperes in either state. With capacitors
  of the same value in their place the operating point was the normal one.
- Fix: the cell `wells` carries the junctions as their capacitance at the operating bias, taken from the
  kit's pw2dn and ps2dn models for the drawn areas and perimeters (356 fF and 311 fF for the two p-wells
  at tt). Magic extracts part of it as linear well capacitance (162 fF and 141 fF), so only the rest
  stands in `wells`. The junctions' leakage (picoamperes) and the change of their capacitance with the
  corner are left out.
