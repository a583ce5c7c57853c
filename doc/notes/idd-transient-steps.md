# The idd bench's slow transient at one grid point

Over the grid of the crossings, the idd bench took 22 minutes at ff, 1.62 V, 70 C with high R and C,
where every other point took well under a minute. It finished and read 201.35 nA (idd bench, extracted
core, `make crossings`).

- Cause: the simulator's time steps, not the circuit. The same deck with the well junctions of the
  earlier cell (194 fF on S1 in place of the 130 fF that the kit gives at that point) finished in 32 s.
  With the new values the transient ran normally to 0.36 ms and then crawled somewhere before 0.45 ms,
  while the bias and the cascode lines arrive. The startup bench, which runs the same supply ramp with
  2 us steps and a 10 us limit, finished at that point in the usual time (states settled in 1.41 ms).
  The cause inside the simulator was not taken apart.
- Fix: the idd bench takes the startup bench's steps (2 us, limit 10 us) in place of 5 us and 20 us. A
  copy of the stalled deck then finished in 33 s with the same 201.35 nA. The idd bench was then run over
  the whole grid again, in about two minutes, with the same figures (153.9 nA to 278.1 nA).
- The function bench met the same kind of stall at another point earlier and took the same steps (the
  note on the crossings).
