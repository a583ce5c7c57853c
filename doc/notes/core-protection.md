# Fill blocks, a VSS shield and pins on the drawn core

The drawn core (`layout/core.py`) now declares the kit's fill-block layers, keeps the two state nodes
apart with VSS, and brings every port to the edge of the block as a pin. The block stays 166 um x
201.25 um, and no device moved.

## Fill blocks

All six of the kit's fill-block layers (FILLOBSFOM 22/24 and FILLOBSM1 to FILLOBSM5) cover the whole
outline. The block holds nothing but matched devices and high-impedance nodes, so we drew no partial
blocks.

Magic reads each block onto the plane of the layer it blocks and replaces what it covers there, so
every block leaves its own layer clear, grown by 0.5 um. No fill could be placed in those gaps. The FOM
block leaves out diffusion, taps and poly. With the whole outline covered, the FOM block alone made LVS
fail because the extracted nets came apart. The metal blocks took 518 fF out of the extracted wiring
(2323 fF against 2841 fF). Magic's DRC counts the blocks as metal for minimum area and wide-metal
spacing, so pieces narrower than 0.4 um are dropped.

Magic still treats a block as a shield between the layers above and below it. With the blocks, the
extraction gives 37.8 fF less wiring than the same GDS with the six layers deleted, almost all of it on
the states (VBP 18.3 fF, VLP 19.0 fF). FILLOBSM2 alone accounts for 36.8 fF, between the met3 VSS plate
and the gate arrays' met1 and poly. That coupling is real in silicon without fill, so the extracted
netlist is low by under 0.1 % of C1 and C2. We left it that way.

## VSS shield

- The VLP, VREF and VIN gate tracks moved down by one 1 um pitch. A met2 VSS track now runs between
  VBP (y = -1.75 um) and VLP (y = -3.75 um), from 1.75 um inside each side of the block. It is tied by a
  via2 to the VSS riser at x = 0.
- A met1 VSS strip sits between the two gate arrays' risers (2.8 um apart over 136 um), and a met4 VSS
  strip between the two MIM squares, tied to the plate by three via3. In a clipped extraction of the
  capacitor area these two gaps carried 2.0 fF and 0.9 fF between VBP and VLP. With the strips in
  place, that clipped coupling fell to 0.1 fF.

Of the 8.2 fF left between the states (without blocks), a clipped extraction of the gate-track band
gives 2.4 fF. There the two nets only cross, where VBP's gate risers pass under the VLP track and VLP's
drop passes over VBP's track. Below the rows there is none. By difference, about 5.7 fF lies in the E
rows (y = -28 to -7 um), where VBP and VLP gate fingers face each other across a source column and the C
units' VBP drains lie between VLP gates. The unit order sets that coupling.

## Pins

Every port has a pin shape on the kit's pin datatype of its metal, touching the edge, and its label on
the label datatype in the top cell. A track that ended inside the block now runs on to the edge. On the
state nodes the run past the last gate is 11 um (VBP) and 20 um (VLP) of met2, and on the follower
sources 37 um (S1) and 42 um (S2). Coordinates are the cell's own. The block spans x = -83 to 83 um and
y = -63.9 to 137.35 um.

| port | metal | side | position (um) |
|---|---|---|---|
| VDD | met2 | bottom | x = 0 |
| VSS | met3 | top | x = 0 |
| VIN | met2 | left | y = -5.75 |
| VBP | met2 | left | y = -1.75 |
| VLP | met2 | right | y = -3.75 |
| VREF | met2 | left | y = -4.75 |
| IB1 | met4 | left | y = 5.4 |
| IB2 | met4 | right | y = 5.4 |
| VCN | met2 | left | y = -34.5 |
| VCP | met2 | left | y = -51.5 |
| S1 | met2 | left | y = -32.5 |
| S2 | met2 | right | y = -32.5 |
| G1 | met2 | left | y = -33.5 |
| G2 | met2 | right | y = -33.5 |

## Results

Both extractions come from `signoff extract signoff/core.toml core` (Magic, capacitance only).
"Before" is the layout at HEAD (`build/baseline/core.spice`), and "after" is the new
`build/gds/core.gds`. The last column is the same GDS with the six fill-block layers deleted, taken
through the same Magic extraction. Wiring C is the sum of the extracted C lines on the node. The two
netlists hold the same 25 devices with the same sizes, so the device capacitance is unchanged. Each
node has its MIM square (1.59 pF at the kit's typical 2.00 fF/um2 and 0.19 fF/um) and 6318 um2 of
native gate (about 19 pF).

| figure | before | after | after, no fill blocks |
|---|---|---|---|
| VBP wiring C (fF) | 846.2 | 832.5 | 850.9 |
| VLP wiring C (fF) | 841.5 | 824.4 | 843.4 |
| VBP to VLP (fF) | 18.0 | 7.5 | 8.2 |
| S1 wiring C (fF) | 220.6 | 223.5 | 224.8 |
| S2 wiring C (fF) | 191.9 | 194.2 | 195.7 |
| core.wiring_fF | 2804.4 | 2806.5 | 2844.3 |
| block (um) | 166 x 201.25 | 166 x 201.25 | |

`signoff run signoff/core.toml --only drc,lvs,pex` passes on the new GDS. DRC finds no violation in
the kit's KLayout deck or in Magic's full rules, and LVS matches 25 devices and 14 ports. We ran no
simulation on the new extraction, and no density check or chip-level fill.

`doc/core_layout.png` (`make picture`) labels the blocks and carries a 20 um scale bar. It leaves out
the pin and fill-block layers.
