# Supply rejection

The channel shares its supply with the rest of the chip, so supply ripple and load steps reach the
filter. The supply bench measures how a supply tone at f0 and a 50 mV supply step reach the BP output.
Two project rows hold the results: `supply_rejection` and `supply_step`.

## Bench

The bench is `benches/supply.sp` with its post `benches/supply.py`, and the arithmetic is in
`python/spilda/supply.py`. It starts from the same operating point as the ac bench, with the signal
source returned to the input node's voltage, and checks it with the same functions.

- Two AC sweeps from 100 Hz to 10 kHz at 40 points a decade measure each transfer alone: first the input
  (IIN at 1 A AC, the supply quiet), then the supply (1 V AC on VDD and on the fixture's load supply, IIN
  off).
- The rejection is the BP output's supply response referred to the input through the BP signal gain,
  20 log10(|H_vdd(f0)| / (|H_in(f0)| I_O / 1 V)), at the f0 of the run's own signal sweep. I_O comes from
  the operating point. The figure is the input modulation index that a 1 V supply tone at f0 equals, so
  a 10 mV tone equals 40 dB less. Each magnitude is read at f0 from a spline of its own level over log
  frequency.
- The curve over the sweep is written to `supply_rejection.csv` in the run folder.
  `doc/figures/plots.py --figures supply` draws it at tt, slow and fast (`doc/figures/supply_rejection.png`).
- The step raises VDD and the load supply by 50 mV in 10 us at 1 ms, from the operating point. The run
  ends 10 ms after the step, ten periods at 1 kHz and about 15 time constants of the BP envelope (2Q/w0).
  `supply_step_pct` is the largest change of the BP output current after the step, as a share of its DC
  part just before it.

The fixture's load supply (Vload, the next stage's mirror inputs) moves with VDD in both the sweep and
the step, because the next stage sits on the supply that the chip shares. Held still, it changed the
figure by 0.05 dB (-5.39 dB against -5.44 dB, tt, schematic core), because the output cascodes hold the
channel's currents against their drain voltage.

The post fails the run if the output moves by more than 0.1 % of its DC part before the step, if it still
moves by more than a tenth of its peak change over the last millisecond, if the transient does not start
at the operating point (I_P and the BP output within 0.1 %), if I_P ends more than 1 % from its operating
point, if a node leaves the rails or a follower latches at the end (`spilda.bench.transient_end` at
VDD + 50 mV), or if the load supply leaves VDD by more than 1 mV. It also prints the settled change of the
BP output (`supply_step_shift_pct`) and of I_P (`ptat_step_shift_pct`).

## Results

Supply bench, extracted core, wells at each corner, run `build/work_supply/five_supply`:

| corner | f0 | supply_rejection_db | supply_step_pct | settled change of BP | settled change of I_P |
|---|---|---|---|---|---|
| tt | 968.7 Hz | -5.92 dB | 1.06 % | 0.167 % | 0.139 % |
| slow | 814.2 Hz | -3.24 dB | 1.57 % | 0.209 % | 0.170 % |
| fast | 1179.5 Hz | -7.35 dB | 0.79 % | 0.132 % | 0.115 % |
| sf_cold | 816.5 Hz | +2.26 dB | 1.83 % | 0.246 % | 0.175 % |
| fs_hot | 1180.5 Hz | -6.49 dB | 0.90 % | 0.135 % | 0.115 % |

- sf_cold is the worst corner for both figures. A 10 mV supply tone at f0 there equals an input
  modulation index of 0.013 (-37.7 dB).
- Over the 40-point grid of `crossings/crossings.toml` (supply bench, extracted core, run
  `build/work_supply/grid`) the worst point is sf at 1.62 V, 0 °C with low R and C: +3.88 dB and 2.54 %.
  The rest of the grid lies at or below sf_cold's figures.
- Over 30 mismatch samples at tt (run `build/work_supply/samples`) the rejection lies between -6.20 dB
  and -5.60 dB (sigma 0.15 dB) and the step between 1.02 % and 1.12 % (sigma 0.024 points).

## Margins

- `supply_rejection`: at most 5 dB, 2.7 dB above sf_cold. The grid's worst point lies 1.6 dB above
  sf_cold, and mismatch adds about 0.5 dB at 3 sigma. The rest covers the bias block, whose gate lines
  carry most of the coupling (below) and which is still a schematic with estimated wire loads until it is
  drawn.
- `supply_step`: at most 3 %, 1.17 points above sf_cold. The grid's worst point reads 2.54 %, and the
  edge's part of the peak grows with the junction capacitance (below) and with a faster edge.

## How the step looks

During the 10 us edge the BP output rises by 0.7 % (fast) to 1.6 % (slow) of its DC part, a plateau of
displacement current that ends with the edge. It falls back within about 10 us, then rings at f0 as the
band-pass response to the disturbance, with its largest swing 0.27 ms to 0.39 ms after the step (0.8 %
at fast, 1.8 % at sf_cold). It stays within 0.05 % of its final value from 1.7 ms (fast) to 3.1 ms
(sf_cold) after the step, and settles 0.13 % to 0.25 % above its old DC part, which follows I_P (up
0.11 % to 0.17 %). The peak is the edge's plateau at tt, slow and fs_hot, and the ringing at fast and
sf_cold.

## Where the supply enters

The rejection is set by the pfet copies in the bias block, not by the well junctions. A copy of the tt
run (schematic core) was probed:

- The pfet master's gate line (PM in `cells/bias.spice`) follows VDD to 0.993 at 1 kHz, so each
  uncascoded copy sees about 7 mV of gate-source voltage per volt of supply, about 19 % of its current
  per volt at n U_T = 36 mV.
- The input bias copy (XPLOGa and XPLOGb, I_O into IIN) alone carries 1.12 nA/V at f0, which the filter
  takes as input signal, against 2.69 nA/V for the whole input-referred response. The rest was not
  separated by copy.
- Setting the p-well junctions in `wells` to 1 fF or doubling them moved the rejection by 0.03 dB. With
  the junctions fixed at their tt values (same core, five corners) the rejection differs by at most
  0.02 dB from the table above. The junctions do move the step's edge plateau: 1.48 % with fixed
  junctions against 1.57 % at slow.
- At tt, slow, fast and fs_hot the curve has a null between 2.2 kHz and 2.9 kHz, where two paths cancel.
  At sf_cold it has none (-4.1 dB at its lowest, near 3.3 kHz).

## Bench failure met

The first version took the step's levels from vectors of the operating point. The AC analyses replaced
that plot, so `alter` of the load supply's PWL failed with "no such variable", and ngspice went on with
the load supply at 1 mV for the whole transient (tt, schematic core). The fix stores the levels as control
variables right after the operating point, and the post now checks that the load supply carries the
sweep's full AC and follows VDD within 1 mV through the transient.
