# Verilog-A model and its agreement with the transistors

`model/spilda.va` holds the channel's state equations in the log domain: the two state nodes with C1
and C2, the five E cells, the two E+ mirrors with their diode-node poles, the reference diode's node,
the damping and leak sinks, the log device on the input, and the three output currents with their DC
parts. OpenVAF compiles it (`make model`), and every simulation of `signoff/spilda.toml` loads it.

The model bench (`benches/model.py`) runs at each corner. It simulates the PTAT, bias and output blocks
alone with their ports held at the channel's operating voltages (I_P, I_O = I_B/4, the damping, leak,
reference and input-bias ratios, the expanders' output conductance), one native-gate array and one MIM
array (gate share and the gate's C-V slope), and the channel with replicas and three AC injections
(VBP, VLP, VREF, 600 Hz to 1400 Hz). The admittance of the three nodes at the channel's f0 gives each E
cell's gain at the real bias, the capacitances near f0 and the mirror lags. It then runs the model and
the channel on the same AC sweep and prints `f0_error_pct`.

## Attempts on model_f0 (at most 3 %)

The plain formula f0 = I_O/(2 pi C n U_T) with I_O = 5.07 nA, C = 22.9 pF at 100 kHz (core block bench)
and n = 1.454 of an E replica gives 937 Hz at tt against 974.3 Hz (ac bench, extracted core), 3.8 %
off. The design review, finding R13, recorded 4.2 % for the earlier core.

1. C1 and C2 near f0 from the 2 x 2 admittance of the two states, and the drop of each integrator's
   gain below an E replica's (1 % and 2 %) taken as a larger slope factor on every exponent of its node.
   Model bench, tt, extracted core: 945.6 Hz against 974.3 Hz, 2.94 %. The capacitance between the
   states, which the model kept apart, shifted the BP peak: 970.8 Hz without it.
2. The E+ mirrors' lag as explicit poles, with C then raised by the lag term. Still 3.03 % at tt,
   because the capacitance between the states was counted in C1 and C2 as well as on its own.
3. That capacitance taken out of C1 and C2: 0.60 % at tt, 1.42 % at slow, 0.13 % at fast. Q read 2.079
   against 2.082 at tt.
4. After the review of the equations (findings M1 to M17 in the design review): VREF became a node of
   the model with its diode, gate load and coupling to the source nodes, the follower's tracking acts
   only on its own node's state, each E cell's gain comes from the three-node admittance and the input
   cell's from the states' response at 10 Hz, and the E+ cells carry their Early effect. Model bench in
   the last sign-off run, model against extracted core: 0.12 % at tt (973.1 Hz against 974.3 Hz),
   0.13 % at slow (817.1 Hz against 818.2 Hz) and 0.10 % at fast (1177.1 Hz against 1178.3 Hz). Q agrees
   within 0.3 % at every corner.

## Modulation-index sweep

`make sweep` runs the model bench and the thd bench at each corner and then the model alone from
m = 0.05 to 1.0 at its own f0, 24 periods a point, the last 8 analysed. `model/sweep.csv` holds the
result, and `model/terms.csv` the model at tt and m = 0.5 with one term at a time taken out.

At m = 0.5 the model's BP and LP amplitudes at f0 lie 1.5 % to 2.3 % above the transistors' and HP's
2.4 % to 2.6 % above (model against extracted core, three corners, `make sweep` on the design with a MIM
share of 0.07). At tt the model gives 0.21 % of THD at the BP output, 0.18 % of it second harmonic and
0.10 % third, while the transistors give 0.35 %, with 0.28 % second and 0.19 % third harmonic. The other
corners read alike. Before the MIM share fell from 0.26 to 0.07 the order was the other way round: the
model read 0.44 % (0.43 % second harmonic) against the transistors' 0.21 % (0.09 % second, 0.17 % third).

The model bench also prints HP a decade either side of f0. At 10 f0 the model reads 0.16 dB against
1.09 dB on the transistors, and at f0/10 it reads -44.6 dB against -32.3 dB (model bench, tt, extracted
core). The transistors' HP
carries the input loop's peaking above f0, its mirror's pole, and a null limited by the slope factors of
its sinks and sources, none of which the model has (design review, findings M11, M13 and M14).

On the earlier design, with a MIM share of 0.26, we looked for the second-harmonic term that the
transistors lacked and did not find it:

- In `model/terms.csv` the follower's tracking and the capacitance between the states are the two
  terms that raise BP's second harmonic most. Without them it falls from 0.43 % to 0.17 % and 0.28 %.
  The E+ mirrors' lag, the TUs' own slope factors, the gate's C-V slope and the E+ cells' Early effect
  each lower it.
- A capacitance between the states acts alike in the transistors. With 0.6 pF added between VBP and
  VLP, the thd bench's deck at tt (schematic blocks around the extracted core) gave a BP second
  harmonic of 0.91 % against 0.09 % without it. The circuit's own 0.41 pF should therefore add about
  0.6 %, so the circuit holds a term of opposite phase that the model lacks.
- Candidates not in the model: the slope factor's rise with current in the E cells and the expanders,
  the second-order input loop, and the follower's loop dynamics beyond its tracking.

At m = 1.0 the model stops with a timestep too small: in the fourth period at tt (3.13 ms) and slow
(3.32 ms), and in the eighth at fast (6.55 ms). The BP state then swings by Q m/K = 1 and reaches zero
in the linear domain, so the E+ currents into node 1 grow without bound. The transistors were not run
there.
