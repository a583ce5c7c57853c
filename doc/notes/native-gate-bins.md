# Native gate array outside the kit's width bins

When each node's native gate grew to five rows of 54 fingers, the schematic wrote the array as
54 devices of W = 130 (five W = 26 rows merged per finger column), as it had written four rows of W = 25 as
W = 100. The model bench, which copies node 1's arrays to measure C, then stopped at tt: ngspice found no
model for nfet_03v3_nvt at W = 130 (model bench, schematic copy of the arrays).

- Cause: the kit bins nfet_03v3_nvt up to W = 101 um, so W = 100 still had a bin and W = 130 has none.
  LVS merges parallel devices by total width and passed, and the channel benches simulate the extracted
  core, whose devices are the drawn W = 26 fingers, so neither saw it.
- Fix: the schematic, the model bench's copy and the C2 fault write the array as the drawn fingers,
  270 devices of W = 26 (216 with the C2 fault's missing row). LVS still matches (core configuration, lvs
  and drc checks), and the model bench reads f0 0.21 % from the channel at tt.
