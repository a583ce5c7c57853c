# Spilda

Spilda is one channel of an acoustic wake-up filter bank for a wearable audio chip. It is a nanowatt,
second-order log-domain band-pass filter on SKY130, centred at 1 kHz with Q = 2, with simultaneous LP,
BP and HP current outputs. A PTAT bias sets the integrators' current I_O, so f0 = I_O/(2 pi C n U_T).
The PTAT's resistor voltage rises more slowly than U_T by the resistor's own temperature coefficient, so
I_O R/U_T stays flat over temperature, and f0 moves by 1.9 % from 0 C to 70 C at tt. 93 % of each state
capacitance is native thick-oxide gate, which the process corners do not move. A static pin switches on a test current
of 100 I_O whose DC reading predicts f0, and a five-bit trim of the PTAT resistor lets the tester set f0
to 1 kHz from that reading.

The circuit is hand-written SPICE in `cells/`, one block a file. The testbenches are plain ngspice
decks in `benches/`, and the measurements are the Python package in `python/spilda/`. A Verilog-A model
of the state equations, `model/spilda.va`, takes its parameters from block simulations at each corner
and carries the modulation-index sweep. The [datasheet](doc/datasheet.rst) describes the channel for the designer who places it.

```
             TEST_EN              ITEST (100 x I_O)
                |                    ^
   +------------v-----+              |
   | ptat  (start-up) |--I_P--> bias --------------------------> test_mirror
   +------------------+           | I_B = 4 I_O   | I_O/Q, 2 I_O
                                  v               v
IIN --> log_in --v_in--> [ core: E cells, source-node followers, C1, C2 ] --v_bp, v_lp--> exp_out --> IBP
 (I_O + i_in)             node 1 (C1): BP state                                       |         --> ILP
                          node 2 (C2): LP state                                       +--v_in-> --> IHP
```

## Results

From the last `signoff run signoff/spilda.toml` and `signoff run signoff/core.toml`, both run by `.ci/run`
on a clean clone. Every channel bench simulates the drawn core extracted by Magic with its wiring
capacitance, and the other blocks as schematic netlists with estimated wire loads. The corners are tt
(1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C), fast (ff, 1.98 V, 70 C, low R and C), sf_cold (sf,
1.62 V, 0 C, high R and C) and fs_hot (fs, 1.98 V, 70 C, low R and C), each with the PTAT resistor's
coefficient applied at temp_c. Mismatch figures come from 30 seeded samples at tt. The model rows compare
the Verilog-A model with the channel on the same AC sweep.

| row | limit | tt | slow | fast | sf_cold | fs_hot | bench | status |
|---|---|---|---|---|---|---|---|---|
| f0 | 800 to 1200 Hz | 969.2 | 814.7 | 1179.9 | 817.1 | 1180.8 | ac | met |
| q | 1.6 to 2.4 | 2.066 | 2.072 | 2.059 | 2.063 | 2.072 | ac | met |
| f0_mismatch | sigma/mean at most 0.05 | 0.0139 |  |  |  |  | ac, 30 samples | met |
| bp_gain (stretch) | -1.5 to 1.5 dB | 0.27 | 0.31 | 0.23 | 0.25 | 0.31 | ac | met |
| thd | at most 1 % | 0.36 | 0.40 | 0.34 | 0.35 | 0.42 | thd | met |
| dr (estimate) | at least 40 dB | 45.9 | 45.3 | 46.8 | 45.6 | 46.6 | dr | met |
| dr_stretch | at least 46 dB | 45.9 | 45.3 | 46.8 | 45.6 | 46.6 | dr | missed at tt, slow and sf_cold (stretch) |
| f0_prediction | at most 10 % | 0.014 | 0.48 | 0.58 | 2.04 | 2.84 | testmode | met |
| f0_prediction (core configuration) | at most 10 % | 0.014 | 0.48 | 0.58 | 2.04 | 2.84 | testmode | met |
| idd | at most 300 nA | 201 |  |  |  |  | idd | met |
| startup | at most 5 ms | 0.29 | 0.34 | 0.26 | 0.33 | 0.27 | startup | met |
| loop_stability | at least 45 deg | 67.2 | 68.8 | 65.3 | 69.9 | 64.2 | loop | met |
| function_tt | -2 to 2 dB | 0.19 |  |  |  |  | function | met |
| function | -6 to 3 dB | 0.19 | -2.10 | -1.42 | -2.09 | -1.38 | function | met |
| model_f0 | at most 3 % | 0.21 | 0.24 | 0.19 | 0.22 | 0.21 | model | met |
| startup_states | at most 5 ms, every sample | 1.78 (worst of 30) |  |  |  |  | startup, 30 samples | met |
| startup_states_corners | at most 5 ms | 1.71 | 2.78 | 0.89 | 2.81 | 1.03 | startup | met |
| resistor_coefficient | at most 1 % | 0.0019 | 0.0074 | 0.0220 | 0.0072 | 0.0223 | ptat_block | met |
| model_f0_band | 800 to 1200 Hz | 967 | 813 | 1178 | 815 | 1178 | model | met |
| lp_low | -1.5 to 1.5 dB | -0.18 | -0.17 | -0.22 | -0.18 | -0.19 | ac | met |
| hp_high | -1.5 to 1.5 dB | 1.09 | 0.95 | 1.25 | 1.15 | 1.05 | ac | met |
| hp_low | at most -26 dB | -32.3 | -32.6 | -31.1 | -32.4 | -31.7 | ac | met |
| lp_high | at most -26 dB | -40.6 | -40.8 | -40.4 | -40.6 | -40.6 | ac | met |
| hp_dc | at least 1.5 I_O | 2.08 | 2.08 | 2.09 | 2.07 | 2.09 | ac | met |
| filter_shape | 0 misses | 0 | 0 | 0 | 0 | 0 | ac | met |
| input_bias | at most 1 % of I_O | <0.001 | <0.001 | <0.001 | <0.001 | <0.001 | ac | met |
| test_shift | at most 0.5 % | <0.001 | <0.001 | <0.001 | <0.001 | <0.001 | testmode | met |
| clip | at least 0.2 | 0.48 | 0.47 | 0.49 | 0.48 | 0.49 | thd | met |
| supply_rejection | at most 5 dB re I_O/V | -6.01 | -3.31 | -7.43 | 2.24 | -6.56 | supply | met |
| supply_step | at most 3 % | 1.01 | 1.48 | 0.79 | 1.83 | 0.87 | supply | met |
| trim_test | at most 3 % from 1 kHz at 27 C, 1.8 V | 0.62 | 1.02 | 0.21 | 0.81 | 1.25 | trim | met |
| trim_corner | at most 5 % from 1 kHz at the corner | 0.62 | 0.32 | 1.14 | 2.28 | 2.89 | trim | met |
| trim_spread | sigma/mean at most 0.02 | 0.0155 |  |  |  |  | trim, 30 samples | met |

The rows from startup_states down are the project's own. The figures come from the two sign-off runs in
the `.ci/run` of commit eb1a346 on a clean clone with an empty HOME, on 8 cores: installation 7 s, unit
tests 6 s, the channel's run SIGNOFF PASS in 1580 s, the core's SIGNOFF PASS in 70 s, 1665 s for the whole
`.ci/run`. The five dr runs took 1084 s to 1243 s each, with the other benches on the same cores. The
`.ci/run` of commit 3cd0e62, on a busier machine with the same 8 cores, gave every row's worst figure and
range over the corners as in the table, to the digits printed: both configurations SIGNOFF PASS, the
channel's run in 2915 s, the core's in 152 s, 3098 s for the whole `.ci/run`. Its five dr runs took
1925 s to 2209 s each, past signoff's default of 30 minutes a run, so the channel's configuration gives
the dr bench 60 minutes (`minutes = 60`). The `.ci/run` of commit 0dba7fe, before the dr bench was moved first in
the channel's configuration, gave the same figures, to the five digits compared at every row, in 1734 s.

Before the test mirror's output was netlisted as one instance with mult = 200 (the note on the test path),
its 200 instances brought the dr run at fast to 1751 s beside one other run, and two `.ci/run`s of the
trim's commits (78c69d0, 7fb3c5d) ended SIGNOFF FAIL on dr runs past that limit while other runs shared
the cores. The drawn core has zero DRC errors in the kit's KLayout deck and in Magic's full rules, and its
LVS matches (`signoff run signoff/core.toml`, same `.ci/run`). The matching check (`make matching`)
passed on all three rows in that run.

- The DR estimate includes the PTAT resistor's thermal noise, which ngspice's .noise leaves out of the
  kit's behavioural resistor body. The dr bench adds it beside the body.
- The E cells' p-well and deep n-well junctions are in the cell `wells`, beside the core, because Magic
  extracts no device for them. The loop margins include them.
- The peak output current during start-up is printed by the startup bench: the HP output sinks up to
  2.1 uA at tt as the bias arrives (0.22 uA at fast, 0.16 uA at sf_cold).
- Under mismatch the HP output at f0/10 reads -23.3 dB at worst over 30 samples (-32.3 dB nominal, ac
  bench, tt, extracted core, `make plots`). No row holds it.
- Every bench but dr and model was also run over the grid of 40 corners that the specification's ranges
  allow (process, supply, temperature and passives), after the last change to the PTAT's resistor, the
  bias and the test mirror, recorded in the [note on the crossings](doc/notes/crossings.md) (`make
  crossings`, outside CI). Untrimmed f0 lies between 814.7 Hz and 1180.8 Hz there, 1.60 % inside its limit
  at worst. Trimmed by the tester's procedure it lies within 2.45 % of 1 kHz at 27 C and 1.8 V and within
  4.06 % at each point's own supply and temperature (trim bench, extracted core).
- The model's f0 agrees with the transistors within 0.24 % at every corner. Its BP THD at m = 0.5 is
  0.21 % against the transistors' 0.35 % at tt, and both are mostly second harmonic. `model/sweep.csv`
  holds the sweep and `model/terms.csv` the model without each of its terms (`make sweep`, outside CI);
  the [note on the model](doc/notes/model.md) holds the attempts and what the model leaves out.

Figures of the blocks at tt (`make blocks`, extracted core): C1 = 22.95 pF and C2 = 23.27 pF, 1.59 pF of
MIM and about 19 pF of native gate each plus wiring; source nodes at 67 mV and 66 mV; inversion
coefficient at most 0.0011 for the grounded units and 0.00014 for the E cells; C_in/C = 0.0145 at the
input node with the bench's 0.3 pF; I_P = 5.03 nA. These come from the core before its fill blocks, VSS
track and pins; its extraction since carries 13.7 fF less wiring on VBP and 17.1 fF less on VLP.

## Tools

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, OpenVAF for the Verilog-A model,
Python 3.11 with numpy, scipy and matplotlib, KLayout's Python module (klayout.db) for the layout
script and the matching check, Magic and Netgen for the extraction and LVS, and `signoff`, the sign-off command that judges every row of the specification at each corner and the
drawn core's DRC and LVS. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, with its reason. The last complete runs of both
configurations, in the `.ci/run` of commit 3cd0e62, ended SIGNOFF PASS; the stretch DR row, which gates nothing, is printed as missed at tt,
slow and sf_cold and stands in `signoff/pending`.

```
make setup      # the Python packages that the benches, tests and plots import
make layout     # the drawn core, build/gds/core.gds
make model      # the Verilog-A model, build/model/spilda.osdi
make sim        # every bench once at the typical corner, results printed
make test       # unit tests, then signoff run on signoff/spilda.toml and signoff/core.toml
make crossings  # every bench over the 40-point corner grid of crossings/crossings.toml, outside CI
make sweep      # the model's modulation-index sweep at each corner, model/sweep.csv, outside CI
make plots      # the datasheet's curves in doc/figures from their own runs, outside CI
make picture    # doc/core_layout.png from the layout
```

`make blocks` runs the block benches at tt. `signoff sim signoff/spilda.toml BENCH --corner slow`
runs one bench at one corner. A temperature point is one pair per run,
`--at temp=T --at temp_c=T`, because temp_c carries the resistor's coefficient and every bench fails
when it disagrees with the simulator's temperature.

## Blocks

| block | file | function |
|---|---|---|
| ptat | `cells/ptat.spice` | weak-inversion beta multiplier, a low-threshold path that cancels the resistor's coefficient, and its own start-up |
| ptat_resistor | `cells/ptat_resistor.spice` | the PTAT's res_xhigh_po string beside it: a fixed part of 42 unit segments and trim parts of 16, 8, 4, 2 and 1 units, each shorted by an nfet switch; it applies the kit's coefficient at temp_c |
| bias | `cells/bias.spice` | copies of I_P: I_B, I_O/Q, 2 I_O, the input bias, the test copy, and the cascode lines VCN and VCP |
| log_in | `cells/log_in.spice` | log device with a local loop (integrator and follower) that drives v_in, so the input node stays small |
| core | `cells/core.spice`, drawn by `layout/core.py` | the two DC-stabilized integrators, their E cells with bodies on their source nodes in isolated p-wells, the followers, and C1, C2 of MIM over native gates; fill blocks over the whole block, a VSS track between the states' gate tracks, every port pinned at the edge |
| wells | `cells/wells.spice` | the junction capacitance of the E cells' p-wells and deep n-wells, which Magic does not extract, from the kit's junction parameters at temp_c and the operating reverse bias |
| state_start | `cells/state_start.spice` | holds both states at VREF, their DC value, until the bias has settled after power-up |
| exp_out | `cells/exp_out.spice` | cascoded expanders for BP (scaled by 1/Q) and LP, and the HP sum |
| test_mirror | `cells/test_mirror.spice` | 100 I_O from a private, always-on, cascoded copy of 2 I_O into a diode of four units and an output of 200, with TEST_EN switching the drain |
| spilda | `cells/spilda.spice` | the channel |

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| IIN | input | signal current only; the DC bias I_O is made on chip; the node sits near 0.72 V at tt. The source must be 10 Gohm or more in parallel with 0.3 pF, returned to the node's own voltage, as in every bench. With little or no source capacitance the input loop oscillates. |
| IBP, ILP, IHP | output | sink currents; DC parts I_O, 2 I_O and 2 I_O; unity gain in each pass band |
| TEST_EN | input | static CMOS level, high enables the test current |
| ITEST | output | sink current of 100 I_O when enabled, read with the pad at 0.9 V; 1.6 pA when not (16 pA at fast) |
| TRIM4 to TRIM0 | input | static CMOS levels, the f0 trim code; default 18, and a higher code gives a higher f0 |

The f0 prediction is f0 = I_TEST/(100 x 2 pi x C x n x U_T), with C = 23.1 pF and n = 1.385, the node
capacitance and the loop's effective slope factor at tt with the core extracted.

The drawn core is 166 um x 201 um (`doc/core_layout.png`, made by `make picture`). Each node's E cells
and follower reference units sit in a common-centroid row with a shorted dummy at each end, in their own
p-well over deep n-well. The native gate capacitors lie under the VSS plate, with C1's and C2's MIM
squares side by side over them. Node 2's E+ mirror is drawn as interdigitated fingers with a dummy at each
end. The kit's fill-block layers cover the whole block, a met2 VSS track runs between the VBP and VLP gate
tracks (7.5 fF left between the states, against 18.0 fF before), and every port is a pin at the block's
edge (the [note on the core's protection](doc/notes/core-protection.md)).

## Verification

Every bench feeds the input through 10 Gohm in parallel with 0.3 pF, returned to the input node's own
operating voltage, and loads each output with a pfet diode as the next stage's mirror input. Every
bench fails on a dead or runaway PTAT, a node outside the rails, a latched integrator, or a temp_c
that differs from the simulator's temperature. Every transient uses gear integration. The loop bench
measures each local loop's gain by Tian's method: the followers are cut at the core's sink-gate ports,
which stay schematic when the core is extracted, and the input loop at its integrator's input gate.
The supply bench puts a 1 V AC tone on VDD and on the next stage's supply from 100 Hz to 10 kHz, refers
the BP output's response at f0 to the input through the BP gain, and then steps the supply by 50 mV in
10 us (the [note on supply rejection](doc/notes/supply-rejection.md)).

`make matching` (part of `make test`) reads the drawn core's GDS, traces its two E-cell rows and node 2's
E+ mirror through the drawn wiring, and checks each matched group's centroid and symmetry, a shorted dummy
at each end of every row, and equal metal and fill block over every unit.

Five planted faults are caught in CI. `tests/faults/damping_ratio.patch` doubles the damping current and
must fail the Q row. `tests/faults/c2_array_short.patch` leaves one of the five rows of C2's native gate
array out, in the schematic and the drawing alike. It has two entries: one must fail the f0 row, which it
misses at fast (1299.7 Hz, ac bench, extracted core, on a patched copy), and one the project's row
model_f0_band, because the model's own f0 then leaves the band at fast as well. Run once on a patched
copy, the model bench at tt read C2 of 18.5 pF against 22.4 pF and a model f0 of 1064 Hz against 966 Hz.
`tests/faults/layout_source_tap.patch` leaves out the contact that takes each source node out of its p-tap
strip in `layout/core.py`, and must fail LVS. `tests/faults/core_unit_swap.patch` swaps the first two
units of node 1's common-centroid row, which still passes DRC and LVS, and `make matching` must report
it off centre. `tests/faults/trim_weights.patch` puts the 8-unit and 4-unit trim parts' switches on each
other's bit. The default code is unchanged, so only the trim bench sees it: the tester lands on code 10
at fast and f0 at the test condition misses 1 kHz by 4.72 %, which must fail the row trim_test (trim
bench, extracted core, on a patched copy).

The model bench (`benches/model.py`) simulates the PTAT, bias and output blocks alone with their ports
held at the channel's voltages, and the channel with replicas of its translinear devices and AC
injections into VBP, VLP and VREF. From these it writes the model's parameters at that corner, then runs
the model and the channel on the same AC sweep.

The [design review](doc/design_review.rst) holds the findings on the architecture, the corners and the
model, and every design failure met on the way, with its cause and fix, is in a note in `doc/notes/`.
The f0 budget, its measured terms and its attempts are in the [note on f0 at the
corners](doc/notes/f0-corners.md).
