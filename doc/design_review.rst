Design review
=============

The Spilda architecture was reviewed before any circuit was drawn, by reading and hand calculation. Each finding below
has its failing case, its severity, the fix taken into the architecture (or the reason for none), and the bench
or run that covers it. Findings S1 and S2 come from a second reading of the architecture and the specification, S3 to S8 from
running the first cut, R12 to R16 from a review of the plan for the corners, the layout and the model,
R17 to R20 from a reading of the landed design against the whole corner grid and the architecture's f0
budget, R21 and P1 to P5 from a read of the drawn core, its extraction and its well junctions, S9 to
S14 from a review of the proposed changes for f0 over the corners, made by a reader with no part in them, R22 to R26
from a review of the plan for the f0 trim, R27 from a run of the channel without the bench's source capacitance, and M1 to M17 from a comparison of the model's draft equations with the core's netlist, made before
the model was built. The figures of M1 to M17 come from operating-point and AC decks of the channel at
tt on the schematic core, unless a row names another run.
No limit of the specification was eased for any of them.

Severity: *blocks* means a binding row fails without the fix, *degrades* means a row loses margin or a
figure is wrong, *hides* means a failure could pass unseen.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A bare diode as the input compressor puts the heavy gate load of VIN on the signal node. Its pole
       moves with the signal and sits at f0 C/C_in, which gives about 1 % THD at m = 0.5.
     - blocks THD
     - VIN is driven by a local loop in ``log_in`` (an integrator and a follower); the input node carries
       only the log device's cascode, the loop's sense input and the bench's 0.3 pF, so C_in/C is
       0.014 at every corner.
     - thd bench at every corner; the input loop in the loop bench; ``benches/blocks/log_in.sp``
       prints C_in/C.
   * - R2
     - A 1 Gohm source returned to ground takes 10 % of I_O from the input, so m = 0.5 is really 0.58.
       Returned to VDD it adds current and flatters THD.
     - hides
     - Every bench feeds the input through 10 Gohm in parallel with 0.3 pF, returned to the input
       node's own operating voltage, and checks the DC it draws.
     - row ``input_bias`` (ac bench, at most 1 % of I_O); every operating-point bench fails when it exceeds that, through
       ``spilda.bench``.
   * - R3
     - Gate capacitance on the state nodes was left out of C, so f0 reads low and the test
       prediction and the model read high.
     - blocks f0 prediction
     - C is taken as MIM plus gates. The prediction uses the total node capacitance of the typical
       corner.
     - testmode bench; the model bench when the model exists.
   * - R4
     - E-cell pairs with their bodies on VSS have another slope factor than the grounded devices,
       so the loop works in a power of the currents.
     - degrades THD, prediction
     - Every E-cell device has its body on its own source node (isolated p-well in layout). The
       remaining difference in slope factor comes from current density, see the note on the slope
       factor.
     - thd bench; ``benches/blocks/core.sp`` prints the loop's DC gain and exponent.
   * - R5
     - Matched devices at drain voltages about 1 V apart, with a weak-inversion Early voltage of
       6 V to 12 V, give 11 % gain errors and a poor HP null.
     - blocks prediction, degrades gain
     - The E+ inputs, the log device, the expanders and the test output are cascoded from one line
       (VCN) so that each translinear drain sits at V_GS of a TU. The bias copies that set f0 and
       the E+ mirror outputs are cascoded too (VCP). The test current is read at 0.9 V.
     - ac bench (``bp_peak_db``, rows ``lp_low`` and ``hp_low``); testmode bench prints ITEST at
       0.5 V and 1.3 V.
   * - R6
     - Noise counted at 10 to 25 I_O where the topology gives 60 to 250 I_O, so DR falls below 40 dB
       at K = 4.
     - blocks DR
     - K = 2; the reference E cells read a diode at 2 I_O with unit weight; expander and E-cell gates
       large.
     - dr bench at every corner.
   * - R7
     - Translinear devices at an inversion coefficient of 0.1 give 1 % to 2 % HD2 in an expander.
     - blocks THD
     - Every translinear device works at 0.01 or less: the grounded units at 0.001 at most and the
       E-cell devices at 0.0001, with I_spec taken where gm/I_D halves.
     - thd bench; ``benches/blocks/core.sp`` and ``benches/blocks/log_in.sp`` print the inversion
       coefficients.
   * - R8
     - A model with the resistor's temperature coefficient disagrees with transistors that lack it.
     - blocks model agreement
     - The model bench takes I_O from the PTAT block at each corner with the resistor at temp_c, through
       the bias block (finding M17).
     - model bench, row ``model_f0`` at every corner.
   * - R9
     - The f0 rows were given up on an all-MIM C; the MIM and resistor corners alone move f0 by
       -22 % and +32 %.
     - blocks f0, prediction
     - Both rows stay binding. The three attempts (centring, MOS share of C, removing the other
       error terms) belong to the corner work and are recorded in the design notes as they are made.
     - ac and testmode benches at slow and fast; the rows stand pending while they miss.
   * - R10
     - Switching the 100x test device's gate onto the I_O line collapses the bias for milliseconds.
     - degrades function in test
     - The test mirror has its own always-on copy of I_O; its output gate stays biased and TEST_EN
       switches the drain.
     - testmode bench prints the f0 shift with TEST_EN high (row ``test_shift``) and ITEST's
       settling time.
   * - R11
     - A dead PTAT or the resistor's false operating point at hundreds of volts can pass a bench.
     - hides
     - Nodesets at the hand values. Every bench fails unless the voltage across the PTAT resistor
       is within 30 % of U_T ln 8 and every node lies within -0.3 V and VDD + 0.3 V. Operating-point
       benches also fail when a follower's source node leaves 20 mV to 250 mV, which is how a latched
       integrator shows.
     - ``spilda.oppoint`` and ``spilda.bench`` with their tests, which feed a dead PTAT, a node at
       312 V and a latched follower.
   * - S1
     - ngspice drops res_xhigh_po's temperature coefficient (about -2500 ppm/K), so the simulated f0
       is flatter over temperature than silicon, and a recentred design could pass the f0 row at 0 C
       and 70 C while silicon misses it.
     - hides
     - Every corner carries its temperature as temp_c, and the PTAT resistor scales each segment's body
       length by the kit's own tc1 and tc2 at temp_c and the kit's sheet resistance. The probe copy in
       the bench fixture and the model take the same subcircuit.
     - row ``resistor_coefficient`` (ptat block bench): R(temp_c)/R(25 C) within 1 % of the kit's
       coefficient at the simulator's temperature, at every corner.
   * - S2
     - No bench looked at LP and HP, so an LP term of the wrong sign in the HP sum would pass every
       row; the HP output's DC part was not set, and an HP biased at I_O cuts off at m = 0.5.
     - hides
     - The ac bench fails unless LP and HP have the right level and phase below, at and above f0,
       and the project's rows hold LP and HP within 1.5 dB in their pass bands and 26 dB down a
       decade into their stop bands. The HP DC part is 2 I_O (row ``hp_dc``, at least 1.5 I_O). The
       thd bench fails when any output's least current falls below 0.2 of its DC part (row ``clip``).
     - ac and thd benches at every corner.
   * - S3
     - With the resistor's coefficient applied, f0 is 725 Hz at slow and 1480 Hz at fast (ac bench,
       schematic, first cut). The resistor alone spans 1.60 to 1 between slow and fast, where the row
       allows 1.5 to 1 for everything together.
     - blocks f0
     - Analysis and attempts in the note on f0 at the corners: a PTAT whose resistor voltage cancels the
       coefficient, most of C in native thick-oxide gates, and centring. With R17 to R20 they give
       813.7 Hz at slow, 968.0 Hz at tt and 1178.7 Hz at fast (ac bench, extracted core).
     - row ``f0`` (ac bench at every corner); ``make crossings``, recorded in the design notes.
   * - S4
     - After a supply ramp the BP state sat at 0 V from about 1.5 ms to 7 ms while the LP state was high,
       then IB1 swung to the rail; over 30 samples the states settled at 5.1 ms to 9.5 ms, released by
       whatever disturbed them or by a leak of I_O/130.
     - blocks function after power-up
     - ``state_start`` ties both states to VREF, their DC value, until VREF's own current discharges a
       node lifted by a MIM from VDD. The cause and the figures are in the note on channel start-up.
     - rows ``startup_states`` (every one of 30 samples at tt) and ``startup_states_corners`` (startup
       bench, at most 5 ms after the ramp); the bench prints the peak output current during start-up.
   * - S5
     - Trapezoidal integration made the HP output alternate by 0.88 nA rms from one step to the next at
       fast; gear gave 0.0003 nA.
     - degrades transient figures
     - ``method=gear`` in the sign-off configurations' options, so every transient bench uses it.
     - thd, dr, function, startup and idd benches.
   * - S6
     - The PTAT resistor's body is a behavioural element and makes no noise in .noise, so DR left out
       about 0.04 pA/rtHz in I_O.
     - degrades DR
     - The dr bench adds a linear resistor of the same value, shorted by a 0 V source, and drives its
       noise current across the body through a unity current mirror. At tt the BP output noise rose from
       13.25 pA to 13.57 pA rms (dr bench, tt, schematic core).
     - dr bench at every corner; ``spilda.noise.with_thermal_noise`` with its tests.
   * - S7
     - The E cells' p-wells (to deep n-well on VDD) and the deep n-wells (to substrate) had no junctions
       in the schematic, so the follower loops and the source nodes missed that capacitance.
     - degrades loop stability
     - ``wells`` carries the kit's pw2dn and ps2dn junction capacitance for the drawn wells, beside the
       core, because Magic extracts no device for them and the kit's diode models upset the operating
       point. The part that Magic extracts as linear well capacitance is not added again.
     - loop bench at every corner on the extracted core.
   * - S8
     - Under mismatch the HP output at f0/10 reaches -18.5 dB in 30 samples against -32 dB nominal.
     - degrades HP
     - No fix. It is a figure of the datasheet (worst and spread), not a gate; the cause is in the note
       on the slope factor.
     - none; recorded in the design notes.
   * - R12
     - Once the core is extracted its devices are renumbered, so the loop bench can no longer cut the
       followers at XMS1 and XMS2 by name.
     - blocks loop_stability
     - Each follower sink's gate is a core port (G1, G2), joined to IB1 and IB2 in the channel's top
       level, where the loop bench cuts it.
     - loop bench on the extracted core at every corner.
   * - R13
     - The model's plain formula misses the transistors' f0 by 4.2 % at tt (3.8 % with the drawn core:
       937 Hz against 974 Hz, C at 100 kHz).
     - blocks model_f0
     - The model bench takes each integrator's gains and C near f0 from the admittance of VBP, VLP and
       VREF at the channel's f0 (findings M1 to M8). Its f0 reads 0.12 % off at tt, 0.13 % at slow and
       0.10 % at fast (model bench, model against extracted core); the attempts are in the note on the
       model.
     - row ``model_f0`` (model bench) at every corner.
   * - R14
     - ``--at temp=`` moves only the simulator's temperature, so temp_c and the resistor's coefficient
       could stay at the corner's value.
     - hides
     - Every bench fails unless SIGNOFF_TEMP_C equals SIGNOFF_TEMP; the coefficient row takes its expected
       value at the simulator's temperature; sweeps run one ``--at temp=T --at temp_c=T`` pair per run.
     - ``spilda.bench.corner`` and its tests; row ``resistor_coefficient``.
   * - R15
     - The test-current prediction, at 1.078 and 0.924 of the measured f0 with C 93 % MIM, would miss
       10 % with the passives crossed against the transistors.
     - hides
     - Most of C is now native gate oxide (three quarters, then 93 % with R19). The prediction misses f0
       by 4.31 % at worst over the grid (testmode bench, extracted core, the note on the crossings).
     - ``make crossings``; the note on the crossings.
   * - R16
     - A positive-TC resistor in series cannot bring f0 within 20 %: the kit's n-well and isolated
       p-well resistors move about 27 % with the same res corner.
     - degrades (a wasted attempt)
     - Not tried; the arithmetic is the analysis in the note on f0 at the corners.
     - the analysis in the design notes.
   * - R17
     - f0 misses at the skewed and crossed corners: 768.7 Hz at sf, 1.62 V, 0 C, high R and C; 1251.5 Hz
       at fs, 1.98 V, 70 C, low R and C; 1217.7 Hz and 788.3 Hz with ss and ff against the other passive
       corner (ac bench, extracted core). The design had been centred on tt, slow and fast only.
     - blocks f0
     - Two more locked corners, sf_cold and fs_hot, and the grid of 40 points (process, supply,
       temperature and passives) in ``crossings/crossings.toml``, run by ``make crossings``. With R18 to
       R20, f0 lies between 813.7 Hz and 1179.7 Hz over the grid, 1.69 % inside the limit at worst.
     - row ``f0`` at five corners; ``make crossings`` and the note on the crossings.
   * - R18
     - The PTAT's diode side was five narrow W = 2, L = 10 devices, whose threshold the kit moves further
       than M2's W = 10, L = 5 units. At sf and fs that offset stood alone: I_P -4.6 % and +4.3 %.
     - blocks f0 at sf and fs
     - Both sides of the pair are built from one unit (two W = 10, L = 5 in series), M2 has three units
       and the low-threshold device is W = 6, L = 20. I_P at sf and fs stays within 0.2 % of tt; the
       low-threshold device's own 4 mV at ss and ff is budgeted (I_P -2.0 % to -2.3 % and +1.9 % to
       +2.3 %, ptat block bench, schematic). No device is sized against the kit's corner shifts.
     - ptat block bench; row ``f0`` at sf_cold and fs_hot; the grid.
   * - R19
     - The f0 budget did not close at a MIM share of 0.26: 1.3625 x 1.062 x 1.045 x 1.02 = 1.54, above 1.5.
     - blocks f0
     - One 28 um MIM square and 6318 um2 of native gate per node, a MIM share of 0.07; the test constants
       refitted to C = 23.1 pF and n = 1.394; the resistor lengthened from 1535 um to 1541.4 um to centre
       f0 on the grid. The grid spans 1.4498 (the note on f0 at the corners has each term measured).
     - rows ``f0`` and ``f0_prediction`` at five corners; the grid.
   * - R20
     - Node 2's E+ mirror at 32 um2 carried about four times the current spread of the E cells, and at
       128 um2 its pole falls from about 100 kHz to about 25 kHz, which raised Q from 2.082 to 2.215 at tt
       (ac bench, extracted core).
     - degrades f0 mismatch and Q
     - XMP3 and XMP4 are one W = 32, L = 4 device a side, drawn as interdigitated fingers with a dummy at
       each end; the damping sink carries 1/16 more (W = 8.5), which restores Q to 2.060 to 2.080 over the
       five corners. The bias copies are one instance a unit, so each draws its own mismatch.
       sigma(f0)/f0 fell from 0.021 to 0.0152 over 30 samples at tt, against a target of 0.015.
     - rows ``q`` and ``f0_mismatch``; the note on node 2's larger mirror.
   * - R21
     - ``wells`` held the E cells' p-well and deep n-well junctions at their tt values (356 fF on S1 with
       Magic's part), where the kit gives 434.5 fF at slow, 457.9 fF at fs_hot and 252.1 fF at sf_cold.
       A supply-rejection figure and the follower loops would not see the corner's junction.
     - degrades loop stability
     - ``wells`` writes out the kit's pw2dn and ps2dn capacitance, scaled with ``sw_pw_dnw_cj`` and
       ``sw_dnw_sub_cj``, temp_c and the reverse bias (VDD less the source node), less Magic's linear
       part. It agrees with the kit's diodes within 0.01 fF at the five corners. The loop margins move by
       -0.5 to +0.7 deg against fixed junctions, and the supply rejection by at most 0.02 dB, not the
       1.6 dB to 1.9 dB first estimated (loop and supply benches, five corners, extracted core).
     - row ``loop_stability`` and the supply bench at five corners; ``tests/test_wells.py``; the note on
       the well junctions.
   * - R22
     - Drawing the PTAT would take the resistor's temperature coefficient out of every channel bench,
       because ngspice drops it and the schematic applies it by scaling each segment's length with
       temp_c, while an extracted resistor keeps its drawn length. f0 would read about 868 Hz at slow and
       1062 Hz at fast. The coefficient row measured two separate copies in the block bench, so nothing
       would fail.
     - hides f0 at the corners
     - The resistor string and its trim switches are their own cell, ``ptat_resistor``, placed beside the
       PTAT in the channel, so every channel bench can keep it as a schematic that carries the
       coefficient. The coefficient row now measures the PTAT's own resistor in place, V_R over its
       current against a copy held at 25 C with the same code, and compares the ratio with the kit's
       coefficient at the simulator's temperature. A copy of the cell with the coefficient removed misses
       the row by 6.29 % against 1 % (ptat block bench, slow, schematic, one-off run).
     - row ``resistor_coefficient`` at five corners and at the codes' ends (the note on the trim code's
       ends).
   * - R23
     - The trim carries the test prediction's error at the test condition into f0. The private 2 I_O copy
       for the test mirror was the only uncascoded copy, so ITEST moved 5.4 % from 1.62 V to 1.98 V at ss,
       0 C, high R and C, where f0 moves 1.5 %. At 27 C and 1.8 V the prediction missed by up to 2.41 %
       (ff, high R and C) and 2.25 % (ss, low R and C).
     - degrades trimmed f0
     - The private copy is cascoded from VCP, as the f0 copies are, and ITEST now moves 1.48 % from
       1.62 V to 1.98 V where f0 moves 1.51 %. The terms left were traced on one-off patched copies
       by device type: the pfets and the test path's own thresholds now move ITEST and f0 together
       within 0.03 %; what remains is the state capacitance (the native gate's C-V, the kit's
       thick-oxide overlap corner, the MIM corner), which no DC reading carries. The prediction's error
       at the test condition now spans -1.68 % to +1.81 % over the ten process and passive points,
       against -2.25 % to +2.41 % before, and n was refitted to 1.385 (testmode bench, extracted core,
       the note on the test path).
     - rows ``trim_test`` and ``trim_corner`` (trim bench) at five corners and over the grid in
       ``make crossings``; row ``f0_prediction``; the note on the test path.
   * - R24
     - Under mismatch the trim writes the test path's own mismatch into f0. The test diode was one
       W = 8, L = 4 device (32 um2, 1.55 % of current), so with the private copy and the output the test
       path carried about 1.7 %, and trimmed sigma would have been about 2.2 %, wider than untrimmed.
     - degrades trimmed f0
     - The test diode is four units, each its own instance, and the output 200 units of the same size,
       one instance with mult = 200, whose mismatch the kit divides by sqrt(200) as for 200 independent
       units (128 um2 and 6400 um2; the note on the test path). Trimmed f0 under mismatch is judged by its spread over 30 samples, which
       includes the core's own part that ITEST does not see.
     - row ``trim_spread`` (trim bench, 30 samples at tt); row ``f0_mismatch`` stays at the default code.
   * - R25
     - The default code gives 969 Hz at tt, so a part trimmed to 1 kHz carries every branch current
       higher by about 1000/969, and the supply current rises with it.
     - minor
     - The trimmed part's supply current is given in the datasheet. Row ``idd`` stays judged at the
       default code.
     - idd bench at tt at the default code and at the code the tester picks (the section on the f0 trim
       in the datasheet).
   * - R26
     - The codes' ends change the PTAT pair's current density by 0.75 and 1.32, so V_R and its
       temperature cancellation move with the code, by up to half a step of the code at code 0.
     - minor
     - The procedure keeps a second reading and moves one code when it lands more than half a step from
       1 kHz. V_R moves -0.55 % to -1.11 % at code 0 and +0.49 % to +1.07 % at code 31 over the five
       corners, and the spread of I_P R25/U_T over 0 C to 70 C at tt is 0.87 % at code 0 and 0.38 % at
       code 31 against 0.59 % at the default (ptat block bench, schematic).
     - the note on the trim code's ends; the trim bench.
   * - R27
     - The loop bench's cut at XMIN's gate leaves the follower's loop through IIN closed; with no source
       capacitance v_in oscillates, 401 mV peak to peak.
     - hides
     - IIN's pin rows name the 0.3 pF source.
     - one-off startup run, tt, extracted core.
   * - P1
     - The drawn core declared none of the kit's fill-block layers. Over the E-cell rows 1526 um2 of the
       2061 um2 of diffusion lay more than 0.5 um from any met1, open on met2 to met4, and the gate-track
       band was 93 % open on met3 and 99 % on met4. Fill off the 4.58 um unit pitch would put unequal
       metal over the units, and floating fill between the states and the VSS plate would add
       unextracted capacitance (about +0.5 % to 1 % on C1 and C2).
     - degrades f0 mismatch and f0
     - All six fill-block layers cover the block, each leaving its own drawn layers clear by 0.5 um,
       because Magic reads a block onto the plane of the layer it blocks and replaces what lies there.
       Magic's extraction still takes FILLOBSM2 as a shield between the met3 plate and the gate arrays,
       so the extracted states are 18.3 fF and 19.0 fF low, under 0.1 % of C1 and C2 (``signoff
       extract``, with and without the blocks). That is left as it is and stated.
     - DRC (KLayout and Magic) and LVS of the core's configuration; the equal-metal part of the matching
       check; the note on the core's protection.
   * - P2
     - VBP and VLP ran as adjacent met2 gate tracks 0.5 um apart: 18.0 fF between the states in Magic's
       extraction.
     - degrades Q
     - A met2 VSS track between the two gate tracks, a met1 VSS strip between the gate arrays' risers and a
       met4 VSS strip between the MIM squares. The coupling is 7.5 fF (8.2 fF without the fill blocks);
       about 5.7 fF of it lies inside the E rows, where the unit order sets it.
     - row ``q`` at five corners on the extracted core; the note on the core's protection.
   * - P3
     - The core's ports were label text only, with no pin shapes, and several sat inside the block.
     - degrades (the core could not be placed)
     - Each of the 14 ports is a pin shape on the kit's pin datatype at the block's edge, with its label.
       The runs to the edge add 11 um of met2 on VBP and 20 um on VLP.
     - LVS of the core's configuration (14 ports match).
   * - P4
     - Swapping the first two units of node 1's common-centroid row passed both DRC decks and LVS, so
       nothing checked the matching intent.
     - hides
     - ``make matching`` traces the drawn rows (both E-cell rows and node 2's E+ mirror) from the GDS and
       checks each matched group's centroid and symmetry (0.01 um), a shorted dummy at each end, and equal
       metal and fill block over every unit (0.05 um2 or 1 %). It runs in ``make test``.
     - ``make matching`` and ``tests/test_matching.py``; the fault ``core_unit_swap``, which it must catch.
   * - P5
     - No bench measured supply rejection. Measured, a supply tone at f0 equals an input modulation index
       of 1.3 per volt at sf_cold (+2.26 dB against I_O per volt), and a 50 mV step moves the BP output by
       up to 1.83 % of its DC part (supply bench, five corners, extracted core). Most of it enters through
       the bias block's uncascoded pfet copies: the input bias copy alone carries 1.12 nA/V of the 2.69 nA/V
       input-referred at tt (schematic core).
     - degrades (no limit of the specification)
     - The supply bench measures it and two project rows hold it, at most 5 dB and at most 3 %, a margin
       above the worst of the five corners, the 40-point grid and 30 mismatch samples. The bias copies are
       left as they are for now; cascoding them is the way to a better figure.
     - rows ``supply_rejection`` and ``supply_step`` at five corners; the note on supply rejection.
   * - S9
     - Thin-oxide pfet gate capacitors inverted from VDD, as first proposed, pull both states up with the
       supply ramp into the latched state (filter dead for about 230 ms at tt).
     - blocks start-up
     - The gate capacitors are native thick-oxide nfets on VSS, and ``state_start`` presets the states.
     - startup bench rows.
   * - S10
     - The pfet gate capacitance moves -7 % at 1.62 V and 0 C, so the C spread cancels only at the paired
       corners and reaches 0.922 and 1.046 at the crossings.
     - blocks f0 at the crossings
     - The native nfet on VSS sees no supply and moves under 0.5 % at the paired corners and about 3 %
       at the crossings (C-V of one unit at the state's voltage).
     - ``make crossings``.
   * - S11
     - Supply coupling of the VDD-referred gate capacitors: 258 nA/V from VDD to the BP output at 1 kHz
       against 3.2 nA/V for the first cut.
     - degrades DR in use
     - Every state capacitor is referred to VSS.
     - none; the capacitors carry no supply terminal.
   * - S12
     - A CTAT part taken from a V_GS carries a FET-corner term (about +-15 mV of V_GS at ss and ff), which
       the arithmetic for the coefficient cancellation left out, and the cancellation is fixed at one Rs.
     - degrades f0 at the crossings
     - The built PTAT takes its CTAT part from the gap between a low-threshold and a regular nfet. Its
       FET-corner term was first offset with narrow diode devices, which failed at sf and fs (R18); it is
       now budgeted. I_P R(25 C)/U_T stays within 0.58 % over 0 C to 70 C at tt (ptat block bench,
       schematic). The gap between the two implants in silicon is not a kit corner: f0 moves 0.49 %/mV
       to 0.53 %/mV of it (a patched copy with +-5 mV on the low-threshold gate, ac bench, extracted core).
     - ptat block bench; ``make crossings`` (f0 from 813.7 Hz to 1179.7 Hz).
   * - S13
     - The test constants C and n were fitted to the all-MIM core; with the new C the prediction read
       11.9 % off at tt.
     - blocks f0_prediction
     - C and n refitted on the extracted core at tt, where both figures are taken: 22.9 pF and 1.41,
       then 23.1 pF and 1.394 after the MIM share fell to 0.07 (R19).
     - testmode bench in both configurations.
   * - S14
     - The kit's FET models carry no gate tunnelling, so leakage through thin oxide from VDD onto the
       states is invisible.
     - hides
     - The gate capacitors are thick-oxide devices at 0.27 V to 0.37 V to VSS, so no supply appears
       across their oxide.
     - none; by construction.
   * - M1
     - C1 and C2 taken at 100 kHz (21.97 pF and 22.26 pF on the schematic core) where 20.61 pF and 21.65 pF set
       f0: the follower references' gates follow their state at 1 kHz and only partly at 100 kHz, and the
       mirror lag of M2 fades there. The model's f0 reads 4.7 % low from this alone.
     - blocks model_f0
     - C from the admittance of the three nodes at the channel's f0, with the capacitance between the
       states and the lag terms taken apart.
     - model bench.
   * - M2
     - The E+ mirrors' diode nodes (about 1.2 us and 1.7 us, more with the cascode nodes) act as a negative
       capacitance on their own node and raise f0 by about 1 % and Q by 3 %.
     - degrades model_f0, Q
     - lag1 and lag2 in the model, from the imaginary parts of the admittance from VREF into node 1 and
       from node 1 into node 2 (2.7 us and 2.9 us at tt, extracted core, with both mirrors at 32 um2).
       The lag shortens as the mirror's current rises. Node 2's mirror is 128 um2 a side since R20, and
       lag2 reads 6.2 us at tt (model bench, extracted core).
     - model bench; model_q and channel_q are printed, not judged.
   * - M3
     - The E units' Early voltage is only about 4 V and their drains sit at different voltages, so the E
       cells carry 0.3 % to 0.9 % less than I_O and the integrators' gains fall 1 % below I_O/(n U_T).
     - degrades model_f0
     - Each E cell's gain is measured at the real bias from the admittance; the E+ cells, whose sources
       move with the state while their drains are held, carry the E unit's relative slope early_e
       (0.25 /V at tt); each mirror's DC current beyond its cells' gains is an offset from the balance.
     - model bench.
   * - M4
     - The followers' compensation capacitors make the source node lag its state by about 1.2 deg at
       1 kHz, which adds about -0.14 pF at node 1 and +0.38 % to f0.
     - degrades model_f0
     - Contained in node 1's admittance at f0; no term of its own.
     - model bench.
   * - M5
     - The draft divided every exponent of a node by the follower's tracking, which scales the
       cross-couplings too and lowers f0 by 0.8 %; the follower only moves the source node.
     - degrades model_f0
     - The source node moves by tracking times its own state (0.987 at tt, from the source nodes'
       response to the injections).
     - model bench.
   * - M6
     - n from a diode-connected sweep reads gm + gds and comes out 0.9 % low.
     - degrades model_f0
     - n from a 1 mV gate step on a replica with its terminals at the operating point and its body on
       its source node.
     - model bench (figure n).
   * - M7
     - The E cells' gate capacitance joins the two states (about 0.33 pF each way); taken from the
       diagonal of the admittance it is counted twice.
     - degrades model_f0
     - c12 from the off-diagonal with VREF held, and taken out of C1 and C2.
     - model bench.
   * - M8
     - VREF is not AC ground: the reference diode drives about 1.6 pF of gates, two of them towards the
       source nodes, and VREF moves 1.2 % of VBP at f0, which raises Q by 2.7 %.
     - degrades Q
     - VREF is a node of the model with its diode, c_ref and the couplings c_ref1, c_ref2, from a third
       injection.
     - model bench.
   * - M9
     - The damping sink has no cascode and sits 47 mV below its master's drain, so it carried 0.4965 I_O
       at W = 8, about 0.7 % under its nominal share (W = 8.5 since R20).
     - degrades Q
     - The bias block is simulated with its damping port held at VBP's voltage; the sink's conductance
       is part of g1.
     - model bench.
   * - M10
     - The leak is 0.0069 I_O, not 0.0077, and its W = 1 devices spread over the corners.
     - none on f0
     - Measured at each corner with its port held at VLP's voltage.
     - model bench.
   * - M11
     - The input loop is of second order (+0.47 % gain and +0.28 deg at 1 kHz, peaking towards 15 kHz),
       where the model has one pole on the log device's gate.
     - degrades the model's THD and HP above f0
     - None yet. The model keeps one pole (cin) from the log device's measured response; its HP at
       10 f0 reads 0.18 dB against 1.10 dB on the transistors (model bench, tt, model against extracted
       core), as the note on the model states.
     - model bench (model_hp_high_db and channel_hp_high_db, printed, not judged).
   * - M12
     - The native gate capacitance rises about 3.4 pF/V with the state, which the draft left out of the
       model's distortion.
     - degrades the model's THD
     - gate_share and gate_slope in the model, from one array's C-V at the state's voltage. In the
       model the term lowers BP's THD at m = 0.5 from 0.55 % to 0.44 %, against other terms of opposite
       phase (``make sweep``, the terms CSV, tt).
     - model bench.
   * - M13
     - One exponent stood for two ratios: the log device runs at about 1.3 nA a unit and the reference
       diode and expanders at 2.5 nA, with slope factors 1.461 and 1.474.
     - degrades the model's THD
     - n_log and n_out from replicas of the log device and the BP expander. The rise of n with current
       is not modelled.
     - model bench.
   * - M14
     - The HP source mirror has no cascode and a pole estimated near 59 kHz from its diode node (the
       cell's comment puts it near 100 kHz), so HP reads about 0.85 % high and 1 deg late at f0, with
       1.5 nS of output conductance.
     - none on f0
     - mirror_hp is a DC gain only; the pole is left out and stated.
     - sweep CSV (HP amplitude).
   * - M15
     - The E- devices' drains sit on the states, so an Early term might load them.
     - none
     - Their drains follow their source nodes, so the drain-source voltage stays put; the model carries
       only the (1 - tracking) part.
     - model bench.
   * - M16
     - The state_start switches and the well junctions might load the states.
     - none
     - About 1 fF and 0.13 pA on each state, and the wells load only the source nodes; no term.
     - none.
   * - M17
     - I_O from the PTAT alone skips the bias copies' error.
     - degrades model_f0
     - I_O is I_B/4 from the bias block fed by the PTAT block, with I_B's port held at the channel's
       voltage; the PTAT block's I_P must lie within 1 % of the channel's.
     - model bench.
