Spilda datasheet
================

Spilda is one channel of an acoustic wake-up filter bank for a wearable audio chip on SKY130. It is a
second-order log-domain band-pass filter centred at 1 kHz with Q = 2. It takes a signal current at IIN
and delivers LP, BP and HP sink currents at the same time, each with unity gain in its pass band. The
channel carries its own PTAT bias and start-up. The whole channel draws 201 nA at tt with the test mode off
(idd bench, tt, extracted core).

This note is for the designer who places the channel in the bank. Every figure names its bench, corner
and netlist. The channel benches simulate the drawn core as Magic extracts it, with its wiring
capacitance, and the other blocks as schematic netlists with estimated wire loads.


Operation
---------

The two states are gate voltages on the capacitors C1 and C2. A grounded unit nfet in weak inversion
with gate voltage v_j carries X_j = I_S exp(v_j/(n U_T)), the state's linear value. Each E cell is an
nfet whose source sits on its node's source node, shared with a reference device that a follower holds
at I_B = 4 I_O. With the E devices a quarter of the reference's width, an E cell from node k into node j
carries I_O X_k/X_j. In the linear domain the two nodes then obey

::

   tau dX1/dt = X_in + X_R - X2 - X1/Q     node 1 (C1), BP state
   tau dX2/dt = X1 - X_R                   node 2 (C2), LP state
   HP = u - BP/Q - LP                      linear sum of mirrored expander currents

   tau = C n U_T / I_O,   f0 = I_O / (2 pi C n U_T)

where u is the input's signal part. The reference term X_R comes from a diode at 2 I_O, so both states
rest at 2 I_O (K = 2). The damping term is a constant sink of I_O/Q at node 1, so Q is the ratio of two
mirrored currents. The sink carries 1/16 more than I_O/Q, which takes back the Q that the lag of node 2's
E+ mirror adds (the note on node 2's larger mirror). The loop is linear although every cell is exponential.

- Every E-cell device has its body on its own node's source node, in an isolated p-well over deep
  n-well, so that body effect does not enter the slope factor.
- The translinear drains that must match (E+ inputs, log device, expanders, test output) are cascoded
  from one line (VCN), because the kit's weak-inversion Early voltage is only 6 V to 12 V (the design
  review, finding R5).
- The input is a log device whose gate is driven by a local loop (an integrator and a follower). The
  signal current then charges only the log device's cascode, the loop's sense input and the source's own
  capacitance, and C_in/C is 0.0145 with the bench's 0.3 pF (log_in block bench, tt, extracted core).
- Output expanders convert the states back to currents. The BP expander is scaled by 1/Q, so the BP
  output has unity gain at f0.
- A leak of about 0.007 I_O from the LP state removes a latched DC state of the LP integrator (the note on
  the latched LP state). It makes that integrator lossy by about 0.7 % (model bench, tt).
- The cell ``state_start`` holds both states at VREF, their DC value, after power-up until the bias has
  settled, and then lets them go (the note on channel start-up).

PTAT bias with resistor-coefficient cancellation
   The bias is a weak-inversion beta multiplier whose res_xhigh_po resistor is a cell of its own,
   ``ptat_resistor``, placed beside it. At the default trim code the resistor is 55 unit segments of
   28.025 um (1541.4 um). Its current I_P is I_O, about 5.03 nA at tt (ptat block bench, tt, schematic). A plain PTAT puts a
   voltage proportional to U_T across the resistor. The resistor's own coefficient, about -2500 ppm/K,
   then makes R alone span 1.60 to 1 between slow and fast, where the f0 row allows 1.5 to 1 for every
   term together (the note on f0 at the corners). Both sides of the pair are built from one unit, two
   W = 10, L = 5 nfets in series: one unit as the diode and three on the wide side, so a threshold shift
   common to the nfets cancels. A third path, five regular unit tops over one low-threshold nfet, lies in
   parallel with the wide side. The low-threshold device weakens against the regular ones as the
   temperature rises, so the resistor's voltage rises more slowly than U_T by the resistor's coefficient,
   and I_P R(25 C)/U_T stays flat. It lies within 0.58 % at tt over 0 C, 27 C and 70 C (ptat block bench,
   schematic). The kit moves the low-threshold device about 4 mV further than the regular ones at ss and
   ff, which moves I_P by about -2 % and +2 %, and that term is budgeted, not offset. In
   f0 = I_O/(2 pi C n U_T) the resistor's coefficient and U_T then cancel, and f0 stays flat over
   temperature apart from the drift of C and n.

Native-gate share of C
   Each state node holds one 28 um MIM square (1.59 pF) and native thick-oxide nfets (nfet_03v3_nvt,
   five rows of 54 fingers, W = 26, L = 0.9, 6318 um2, about 19 pF) with the gate on the state and
   source, drain and body on VSS. At the state's 0.27 V to 0.37 V they are inverted, and one unit's
   capacitance moves under 0.5 % between tt, slow and fast (C-V deck of one unit). The MIM share is
   0.07, and the rest of C is gate oxide, whose thickness the kit's corners do not move, so the MIM
   corner moves C by about 0.8 % either way. C1 is 22.95 pF and C2 23.27 pF (core block bench, tt,
   extracted core). Every state capacitor is referred to VSS and has no supply terminal.

f0 trim
   The resistor is a fixed part of 42 units and five binary parts of 1, 2, 4, 8 and 16 units. A high
   TRIM<k> closes an nfet switch that shorts its part, so R runs from 73 units at code 0 to 42 units at
   code 31, and f0 goes as 1/R. The tester reads ITEST and picks the code, as described in the section
   on the f0 trim.

Test current
   A static pin, TEST_EN, switches a sink of 100 I_O onto the ITEST pad. The test mirror runs from its
   own always-on copy of 2 I_O, cascoded from VCP as the copies that set f0 are, into a diode of four
   units and a 50x output of 200 units of the same size. The output's gate stays biased, and TEST_EN
   switches only its drain path. Its DC reading predicts f0 without an AC sweep, as described under Test
   mode.

Block diagram
-------------

::

                TEST_EN              ITEST (100 x I_O)
                   |                    ^
      +------------v-----+              |
      | ptat  (start-up) |--I_P--> bias --------------------------> test_mirror
      +------------------+           | I_B = 4 I_O   | I_O/Q, 2 I_O
                                     v               v
   IIN --> log_in --v_in--> [ core: E cells, source-node followers, C1, C2 ] --v_bp, v_lp--> exp_out --> IBP
    (I_O + i_in)             node 1 (C1): BP state                                       |         --> ILP
                             node 2 (C2): LP state                                       +--v_in-> --> IHP


Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 10 30 48

   * - Pin
     - Direction
     - DC level, compliance
     - Description
   * - VDD
     - supply
     - 1.62 V to 1.98 V
     - Supply. 201 nA at tt with TEST_EN low (idd bench, tt, extracted core).
   * - VSS
     - supply
     - 0 V
     - Ground, and the return of both state capacitors.
   * - IIN
     - input
     - near 0.72 V at tt
     - Signal current only. The DC bias I_O is made on chip, and the source must draw no DC from the
       node. The source must be 10 Gohm or more in parallel with 0.3 pF, returned to the node's own
       voltage, as in every bench. With little or no source capacitance the input loop oscillates.
       The modulation index m is the signal's peak over I_P, the PTAT current that sets I_O.
   * - IBP
     - output
     - sink, loaded in every bench by a pfet diode (W = 8, L = 4) to VDD
     - BP current, DC part I_O, unity gain at f0.
   * - ILP
     - output
     - as IBP
     - LP current, DC part 2 I_O, unity gain below f0.
   * - IHP
     - output
     - as IBP
     - HP current, DC part 2 I_O, unity gain above f0. Sinks a pulse at start-up, see Limitations.
   * - TEST_EN
     - input
     - static CMOS level
     - High enables the test current.
   * - ITEST
     - output
     - sink, read with the pad held at 0.9 V
     - 100 I_O when TEST_EN is high. 1.6 pA when low, 16 pA at fast (testmode bench, extracted core).
   * - TRIM4 to TRIM0
     - input
     - static CMOS levels
     - f0 trim code, TRIM4 the most significant bit. A higher code gives a higher f0. The default code is
       18 (TRIM4 and TRIM1 high), at which every figure below is given. See f0 trim.

The next stage's mirror input is modelled by the pfet diode above. Every output sinks current, so the
next stage must take a DC part of I_O or 2 I_O as well as the signal.


Electrical characteristics
--------------------------

The figures come from the sign-off runs of the channel and of the drawn core in the `.ci/run` of commit
eb1a346 on a clean clone, after the trim and the cascoded test path, except the model's THD, which comes
from ``make sweep``. The README's results table holds every row from the same run. The corners are tt (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C), fast
(ff, 1.98 V, 70 C, low R and C), sf_cold (sf, 1.62 V, 0 C, high R and C) and fs_hot (fs, 1.98 V, 70 C, low
R and C), each with the PTAT resistor's coefficient applied at the corner's temperature. Minimum and
maximum are taken over the five corners, with the corners that give them in parentheses, and typical is
tt. Mismatch
figures come from 30 seeded samples at tt. Every limit is the specification's, except the rows marked
(project), which are the project's own. A stretch row gates nothing.

Filter
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 16 24 10 8 10 14 18

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Limit
     - Run
   * - f0 (Hz)
     - BP peak
     - 814.7 (slow)
     - 969.2
     - 1180.8 (fs_hot)
     - 800 to 1200
     - ac, extracted core
   * - Q
     - BP, from the half-power points
     - 2.059 (fast)
     - 2.066
     - 2.072 (slow, fs_hot)
     - 1.6 to 2.4
     - ac, extracted core
   * - f0 mismatch, sigma/mean
     - 30 samples at tt
     -
     - 0.0139
     -
     - at most 0.05
     - ac, tt, extracted core
   * - BP peak gain (dB)
     - at f0
     - 0.23 (fast)
     - 0.27
     - 0.31 (slow, fs_hot)
     - -1.5 to 1.5 (stretch)
     - ac, extracted core
   * - LP gain (dB)
     - at f0/10
     - -0.22 (fast)
     - -0.18
     - -0.17 (slow)
     - -1.5 to 1.5 (project)
     - ac, extracted core
   * - HP gain (dB)
     - at 10 f0
     - 0.95 (slow)
     - 1.09
     - 1.25 (fast)
     - -1.5 to 1.5 (project)
     - ac, extracted core
   * - HP rejection (dB)
     - at f0/10
     - -32.6 (slow)
     - -32.3
     - -31.1 (fast)
     - at most -26 (project)
     - ac, extracted core
   * - LP rejection (dB)
     - at 10 f0
     - -40.8 (slow)
     - -40.6
     - -40.4 (fast)
     - at most -26 (project)
     - ac, extracted core
   * - HP DC part over I_O
     - operating point
     - 2.07 (sf_cold)
     - 2.08
     - 2.09 (fast, fs_hot)
     - at least 1.5 (project)
     - ac, extracted core
   * - LP and HP shape misses
     - level and phase below, at and above f0
     - 0
     - 0
     - 0
     - 0 (project)
     - ac, extracted core
   * - Input DC drawn by the source (% of I_O)
     - bench source at the node's voltage
     - <0.001
     - <0.001
     - <0.001
     - at most 1 (project)
     - ac, extracted core

Linearity and noise
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 16 24 10 8 10 14 18

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Limit
     - Run
   * - THD (%)
     - BP output, m = 0.5 at the measured f0
     - 0.34 (fast)
     - 0.36
     - 0.42 (fs_hot)
     - at most 1
     - thd, extracted core
   * - Clip margin
     - least output current over its DC part, any output, m = 0.5 at f0
     - 0.47 (slow)
     - 0.48
     - 0.49 (fast, fs_hot)
     - at least 0.2 (project)
     - thd, extracted core
   * - Dynamic range (dB), estimate
     - BP rms at 1 % THD over .noise output noise, 100 Hz to 10 kHz
     - 45.3 (slow)
     - 45.9
     - 46.8 (fast)
     - at least 40
     - dr, extracted core
   * - Dynamic range, stretch (dB)
     - as above
     - 45.3 (slow)
     - 45.9
     - 46.8 (fast)
     - at least 46 (stretch), missed at tt, slow and sf_cold
     - dr, extracted core
   * - THD, model (%)
     - BP output, m = 0.5 at the model's own f0
     - 0.44 (tt, slow)
     - 0.44
     - 0.47 (fast)
     - none
     - ``make sweep``, model

Test current
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 16 24 10 8 10 14 18

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Limit
     - Run
   * - f0 prediction error (%)
     - I_TEST at 0.9 V with nominal C and n, against the measured f0
     - 0.014 (tt)
     - 0.014
     - 2.84 (fs_hot)
     - at most 10
     - testmode, extracted core
   * - f0 prediction error, core configuration (%)
     - as above, judged with the drawn core's DRC and LVS
     - 0.014 (tt)
     - 0.014
     - 2.84 (fs_hot)
     - at most 10
     - testmode, extracted core
   * - f0 shift with TEST_EN high (%)
     - against TEST_EN low
     - <0.001
     - <0.001
     - <0.001
     - at most 0.5 (project)
     - testmode, extracted core

Supply, start-up and stability
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 16 24 10 8 10 14 18

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Limit
     - Run
   * - Supply current (nA)
     - TEST_EN low, no input signal
     -
     - 201
     -
     - at most 300
     - idd, tt, extracted core
   * - PTAT start-up (ms)
     - after a 100 us supply ramp
     - 0.26 (fast)
     - 0.29
     - 0.34 (slow)
     - at most 5
     - startup, extracted core
   * - States settled (ms)
     - both states within 5 mV of their final value, after the ramp
     - 0.89 (fast)
     - 1.71
     - 2.81 (sf_cold)
     - at most 5 (project)
     - startup, extracted core
   * - States settled, mismatch (ms)
     - as above, worst of 30 samples at tt
     -
     -
     - 1.78
     - at most 5, every sample (project)
     - startup, tt, extracted core
   * - Phase margin (deg)
     - worst local loop (source-node followers, input loop)
     - 64.2 (fs_hot)
     - 67.2
     - 69.9 (sf_cold)
     - at least 45
     - loop, extracted core
   * - Function, tt (dB)
     - BP gain, 1 kHz tone of 1.2 nA peak after a supply ramp
     -
     - 0.19
     -
     - -2 to 2
     - function, tt, extracted core
   * - Function (dB)
     - as above
     - -2.10 (slow)
     - 0.19
     - 0.19 (tt)
     - -6 to 3
     - function, extracted core
   * - Supply rejection (dB re I_O/V)
     - BP output's response to a supply tone at f0, referred to the input through the BP gain
     - -7.43 (fast)
     - -6.01
     - +2.24 (sf_cold)
     - at most 5 (project)
     - supply, extracted core
   * - Supply step (%)
     - peak change of the BP output after a 50 mV, 10 us supply step, share of its DC part
     - 0.79 (fast)
     - 1.01
     - 1.83 (sf_cold)
     - at most 3 (project)
     - supply, extracted core
   * - Resistor coefficient error (%)
     - R(temp_c)/R(25 C) against the kit's coefficient
     - 0.0019 (tt)
     - 0.0019
     - 0.0223 (fs_hot)
     - at most 1 (project)
     - ptat_block, schematic

Model
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 16 24 10 8 10 14 18

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Limit
     - Run
   * - Model f0 error (%)
     - Verilog-A model against the transistors, same AC sweep
     - 0.19 (fast)
     - 0.21
     - 0.24 (slow)
     - at most 3
     - model, model against extracted core
   * - Model f0 (Hz)
     - the model's own BP peak
     - 813 (slow)
     - 967
     - 1178 (fs_hot)
     - 800 to 1200 (project)
     - model, model
   * - Model Q
     - as above
     - 2.066 (fast)
     - 2.074
     - 2.081 (slow, fs_hot)
     - none
     - model, model

The followers' loops set the phase-margin row. With the source that IIN needs (pin table), the input
loop reads 79.9 deg at tt, 81.4 deg at slow, 77.9 deg at fast, 79.4 deg at sf_cold and 80.0 deg at
fs_hot (loop bench, extracted core, the note on the input loop read through a right-half-plane pair).
The function bench plays a fixed 1 kHz tone, so its BP gain falls at the other corners, where f0 moves
away from 1 kHz.

The drawn core has zero DRC errors in the kit's KLayout deck and in Magic's full rules, and its LVS
matches (core configuration).

Block figures at tt, from the block benches with the core extracted (``make blocks``): C1 = 22.95 pF and
C2 = 23.27 pF, each 1.59 pF of MIM and about 19 pF of native gate plus the other gates and wiring. The
source nodes sit at 67 mV and 66 mV, and the inversion coefficient is at most 0.0011 for the grounded
units and 0.00014 for the E cells. C_in/C is 0.0145 at the input node with the bench's 0.3 pF. I_P is
5.03 nA.


Test mode
---------

The test current reads I_O, which the PTAT sets, so one DC reading predicts f0 from the core's nominal
capacitance and slope factor. A production tester uses it as follows:

1. Drive TEST_EN high and hold the ITEST pad at 0.9 V. The testmode bench takes the prediction's
   reading at 0.9 V. It also prints ITEST at 0.5 V and 1.3 V, whose figures are not recorded.
2. Wait at least 0.5 ms for ITEST to settle. It comes within 1 % of its DC reading 324 us after the
   enable edge at tt and 380 us at slow (testmode bench, extracted core), because the diode's gate
   carries 204 unit gates.
3. Read I_TEST and predict

   ::

      f0 = I_TEST / (100 x 2 pi x C x n x U_T)

   with C = 23.1 pF and n = 1.385, and U_T = kT/q at the die's known temperature. C is the mean of C1 and
   C2 from the core block bench at tt on the extracted core. n is the loop's effective slope factor,
   (I_TEST/100)/(2 pi f0 C U_T), fitted from the testmode bench at tt on the extracted core. It is lower
   than the 1.46 of a lone E-cell device.
4. Choose the trim code from the prediction, as described under f0 trim.

The channel keeps filtering while TEST_EN is high. f0 moves by less than 0.001 % (testmode bench, every
corner, extracted core), because the test mirror's gate stays biased from its own copy of 2 I_O and
TEST_EN switches only the drain. The VDD current does not change, because the test current flows from
the ITEST pad to VSS.

Accuracy of the prediction (testmode bench, extracted core, no mismatch; the locked corners from the
testmode runs of the note on the test path, the grid from ``make crossings``):

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 38

   * - Corner or grid point
     - Process, VDD, temp
     - Res, cap
     - Error (%)
   * - tt
     - tt, 1.8 V, 27 C
     - nominal
     - 0.014
   * - slow
     - ss, 1.62 V, 0 C
     - high, high
     - 0.48
   * - fast
     - ff, 1.98 V, 70 C
     - low, low
     - 0.58
   * - sf_cold
     - sf, 1.62 V, 0 C
     - high, high
     - 2.04
   * - fs_hot
     - fs, 1.98 V, 70 C
     - low, low
     - 2.84
   * - ss_1v98_70c_low, the grid's worst
     - ss, 1.98 V, 70 C
     - low, low
     - 3.09

Over the 40 points of the grid the error lies between 0.20 % and 3.09 % (the note on the crossings). At
the test condition, 27 C and 1.8 V, it lies between -1.68 % and +1.81 % over the ten process and passive
points (the note on the test path). What remains there is the state capacitance's own spread, which a DC
reading cannot carry. The prediction was not run under mismatch on its own; the trim bench's samples
below include it. The silicon terms under Limitations are not in these figures.


f0 trim
-------

The trim sets the PTAT resistor, and with it I_O and f0, from the test reading. The specification's
rows are all judged at the default code 18, untrimmed. Code k leaves 73 - k units of the resistor in the
string, so f0 goes as 55/(73 - k) of its value at the default code.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Code
     - Resistor (units)
     - f0 at tt (Hz)
     - Step to the next code
   * - 0
     - 73
     - 727.9
     - 1.4 %
   * - 18 (default)
     - 55
     - 969.2
     - 1.9 %
   * - 31
     - 42
     - 1272.0
     - 2.4 % (from code 30)

f0 comes from the ac bench at tt on the extracted core (``--at trim_code=0,18,31``). It follows 1/R
within 0.31 % at both ends (the note on the trim code's ends).

The tester works at 27 C and 1.8 V:

1. Read ITEST at the default code and predict f0 as under Test mode.
2. Choose the code k whose f0 x 55/(73 - k) lies nearest 1 kHz, within 0 to 31, and apply it.
3. Read ITEST again. If the new prediction lies more than half a step from 1 kHz, move one code toward
   it.
4. Write the code into the chip's fuses or register that drive TRIM4 to TRIM0, and drive TEST_EN low.

Trimmed accuracy (trim bench, extracted core, no mismatch; each corner's process and passives at the test
condition, then the corner's own supply and temperature):

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 18 18

   * - Corner
     - Code
     - f0 at 27 C, 1.8 V (Hz)
     - Error (%)
     - f0 at the corner (Hz)
     - Error (%)
   * - tt
     - 20
     - 1006.2
     - 0.62
     - 1006.2
     - 0.62
   * - slow
     - 28
     - 1010.2
     - 1.02
     - 996.8
     - 0.32
   * - fast
     - 9
     - 997.9
     - 0.21
     - 1011.4
     - 1.14
   * - sf_cold
     - 27
     - 991.9
     - 0.81
     - 977.3
     - 2.28
   * - fs_hot
     - 10
     - 1012.5
     - 1.25
     - 1028.9
     - 2.89

The project's rows ask for at most 3 % at the test condition and 5 % at the corner. Over the 40 points of the grid
trimmed f0 lies within 2.45 % of 1 kHz at the test condition and within 4.06 % at each point's own
supply and temperature (trim bench, extracted core, ``make crossings``, the note on the crossings).
Under mismatch, trimmed f0 at the test condition has a sigma/mean of 0.0155 over 30 samples at tt,
against a limit of 0.02 (trim bench, 30 seeded samples, extracted core), with a mean of 996.7 Hz. What
remains is the core's own mismatch, which ITEST does not see, and the test path's, which the trim writes
into f0. The prediction's remaining error at the test condition, up to 1.8 % over the ten process and
passive points, is a term of the state capacitance that a DC reading cannot carry (the note on the test
path).

A part trimmed to 1 kHz at tt takes code 20 and draws 208.6 nA, against 200.8 nA at the default code (idd
bench, tt, extracted core).


Verilog-A model
---------------

``model/spilda.va`` carries the channel's state equations in the log domain for records too long for the
transistors, such as the modulation-index sweep. It is continuous-time only and compiles with OpenVAF
(``make model``). Its nodes are the two states with C1 and C2, the log device's gate, VREF, and the two
E+ mirrors' diode nodes. Each E cell carries I_O exp((v_k - s_j)/(n U_T)) times its gain, where the
follower moves the source node s_j by its tracking times the node's own state. The model also holds the
damping and leak sinks, the capacitance between the states, VREF's coupling to the source nodes, the
E+ cells' Early effect, the native gate's C-V slope, and the three outputs with their DC parts.

The model bench takes every parameter at the corner it runs at, from the PTAT, bias and output blocks
simulated alone with their ports held at the channel's voltages, from one gate array and one MIM array,
and from the admittance of VBP, VLP and VREF near f0 in the channel. It then runs the model and the
channel on the same AC sweep. The model's f0 agrees with the transistors within 0.13 % and its Q
within 0.3 % at every corner (model bench, model against extracted core).

The model parts from the transistors in distortion and in HP away from f0. At m = 0.5 and tt it gives
0.21 % of THD at the BP output, 0.18 % of it second harmonic, against 0.35 % on the transistors with
0.28 % second and 0.19 % third harmonic (``make sweep``, model against extracted core). Its BP and LP
amplitudes lie 1.5 % to 2.3 % high and HP's 2.4 % to 2.6 % high. Its HP reads 0.16 dB at 10 f0 against
1.09 dB, and -44.6 dB at f0/10 against -32.3 dB (model bench, tt, extracted core). The input loop's second-order
response, the HP mirror's pole and the slope factor's rise with current are not in the model. At
m = 1.0 the BP state swings by Q m/K = 1, reaches zero in the linear domain, and the model stops in
every corner. The model was not run under mismatch.


Curves
------

The figures below are generated by ``doc/figures/plots.py`` from the output files of their own runs.
Except for the supply rejection, the curves and the figures beside them were made before the core's fill
blocks, VSS track and pins and the corner-following well junctions, which moved f0 by under 0.1 % at the
five corners. All of them, the supply rejection too, were made before the PTAT's resistor cell with the
trim and the cascoded test path, which moved f0 at tt from 968.7 Hz to 969.2 Hz and drew new mismatch
samples. ``make plots`` was not run again after those changes.
``make plots`` repeats those runs (the ac bench at the three corners, over 30 samples and at eight
temperatures, and the startup and supply benches at the three corners) and reads the sweep's committed
CSV. The
layout picture comes from ``make picture``.

Responses
~~~~~~~~~

.. figure:: figures/responses.png

   BP, LP and HP responses at tt, slow and fast (ac bench, extracted core).

The BP output peaks at f0, the LP output passes below f0 and the HP output above it. The spread of f0
between the corners is the row f0 above (813.7 Hz to 1179.7 Hz over the five corners).

THD against modulation index
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: figures/thd_modulation.png

   BP THD at f0 against the modulation index. The curves are the Verilog-A model's sweep (``make
   sweep``, model), and the points at m = 0.5 are the transistors (thd bench, tt, slow and fast,
   extracted core).

The transistor points are the THD row, 0.32 % to 0.39 % against a limit of 1 % (thd bench, tt, slow and
fast, extracted core, ``make sweep``). The model reads about 0.6 of that and reaches 1 % between m = 0.8
and m = 0.9. Both are mostly second harmonic. At m = 1.0 the model stops in every corner, as stated
under Verilog-A model.

f0 over temperature
~~~~~~~~~~~~~~~~~~~

.. figure:: figures/f0_temperature.png

   f0 from 0 C to 70 C at tt (ac bench, extracted core). Each point is one run with the simulator's
   temperature and temp_c set to the same value, so the PTAT resistor carries its coefficient at that
   temperature.

f0 rises from 965.0 Hz at 0 C to 983.5 Hz at 70 C, a spread of 1.9 % of the mean (ac bench, tt,
extracted core). With the coefficient cancelled, what remains is mostly the drift of n and of the
E cells' currents.

f0 under mismatch
~~~~~~~~~~~~~~~~~

.. figure:: figures/f0_samples.png

   f0 of 30 seeded mismatch samples (ac bench, tt, extracted core).

The samples run from 940.0 Hz to 1004.5 Hz with a mean of 970.9 Hz, and sigma/mean is 0.0152 against a
limit of 0.05 (ac bench, 30 samples at tt, extracted core). Of that, sigma(I_P) alone is 1.05 % over 30
samples (ptat block bench, tt, schematic, the note on the one-unit PTAT pair).

Start-up
~~~~~~~~

.. figure:: figures/startup.png

   The PTAT's start-up and the two states after a 100 us supply ramp (startup bench, extracted
   core).

The PTAT settles first, in 0.29 ms at tt (startup bench, tt, extracted core). The preset ties both
states to VREF, so the reference current of 2 I_O charges them together with VREF, and they stay near
0 V until the bias copies and their cascode lines are up. They then come within 5 mV of their final
values, 1.14 ms after the ramp at tt and 2.78 ms at slow (startup bench, tt and slow, extracted core).

Supply rejection
~~~~~~~~~~~~~~~~

.. figure:: figures/supply_rejection.png

   The BP output's response to a 1 V tone on VDD, referred to the input through the BP gain and given
   against I_O per volt, at tt, slow and fast (supply bench, extracted core). The ripple reaches the
   next stage's supply too.

The figure reads as the input modulation index that a 1 V supply tone equals, so a 10 mV tone at f0
equals an input 40 dB lower: m = 0.005 at tt and 0.013 at sf_cold, the worst corner (+2.26 dB, supply
bench, sf_cold, extracted core). Most of it enters through the bias block's uncascoded pfet copies,
whose shared gate line follows VDD only to 0.993 at 1 kHz. The copy that biases the input alone carries
about 40 % of it at tt (the note on supply rejection). The null between 2 kHz and 3 kHz is where two of those
paths cancel. A 50 mV supply step makes the BP output ring at f0 for 2 ms to 3 ms, with a peak of
1.06 % of its DC part at tt and 1.83 % at sf_cold, and it settles about 0.2 % higher, as I_P moves with
the supply.

Core layout
~~~~~~~~~~~

.. figure:: core_layout.png

   The drawn core, 166 um x 201 um.

The native gate capacitors, five rows a node, lie under the VSS plate, with C1's and C2's MIM squares
side by side over them and the followers' compensation squares outside. Each node's E cells and follower
reference units sit in a common-centroid row with a shorted dummy at each end, in their own p-well over
deep n-well. Node 2's E+ mirror is two W = 32, L = 4 pfets drawn as interdigitated fingers (AABBBBAA) with
a shorted dummy at each end. The p-well and deep n-well junctions are not extracted by Magic, so
they stand beside the core as the cell ``wells`` (the note on the well junctions).

The kit's fill-block layers (FOM and met1 to met5) cover the whole block, each clear of its own drawn
layers by 0.5 um, so the chip's fill puts no metal over the matched devices or beside the states. A met2
VSS track runs between the VBP and VLP gate tracks, with VSS strips between the two gate arrays and the
two MIM squares, which leaves 7.5 fF between the states. ``make matching`` checks the drawn rows' common
centroids, end dummies and equal metal over every unit. Every port is a pin at the block's edge:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Edge
     - Metal
     - Ports
   * - left
     - met2
     - VBP, VREF, VIN, S1, G1, VCN, VCP
   * - left
     - met4
     - IB1
   * - right
     - met2
     - VLP, S2, G2
   * - right
     - met4
     - IB2
   * - bottom
     - met2
     - VDD
   * - top
     - met3
     - VSS

S1 and G1, S2 and G2, IB1 and IB2 are joined at the channel's top level as the schematic joins them.


Limitations
-----------

- The stretch dynamic range of 46 dB is missed at tt, at 45.9 dB, at slow, at 45.3 dB, and at sf_cold, at
  45.6 dB (dr bench, extracted core). fast reads 46.8 dB and fs_hot 46.6 dB. The binding row of 40 dB is
  met at every corner.
- The dynamic range is an estimate. Its noise is ngspice's .noise, to which the dr bench adds the PTAT
  resistor's thermal noise, because .noise leaves it out of the kit's behavioural resistor body. The
  devices are silent in transient. We expect the PTAT's noise to modulate f0 more than it adds to the
  output, and that was not simulated.
- The kit's FET models keep the oxide thickness fixed across ss and ff, while silicon moves it by about
  ±3.7 %. The gate-oxide share of C, and with it f0 and the test-current prediction, carries that spread.
  It is an estimate and no simulated corner includes it.
- The PTAT's coefficient cancellation rests on the gap between the regular and low-threshold nfet
  thresholds. f0 moves by 0.49 % to 0.53 % per mV of that gap (a patched copy with ±5 mV in series with
  the low-threshold gate, ac bench at slow, tt and fast, extracted core), and the kit moves the gap by
  only 4 mV between its corners. In silicon the two implants vary apart, and ±10 mV would move f0 by
  about ±5 %. No kit run varies it (the note on f0 at the corners). Because it moves I_O, the test
  current reads it.
- The f0 margins are small at the default code. Over the 40 points of the corner grid f0 lies between
  814.7 Hz (ss, 1.62 V, 0 C, high R and C) and 1180.8 Hz (fs, 1.98 V, 70 C, low R and C), 1.60 % inside
  the limit at worst (ac bench, extracted core, ``make crossings``). A threshold gap about 3.1 mV away
  from the kit's uses that up. The threshold gap moves I_O, which ITEST reads, so the trim takes it out.
- The trim removes the spread that ITEST sees, not the state capacitance's. The native gate's C-V,
  the kit's thick-oxide overlap corner and the MIM corner leave the prediction up to 1.8 % off at the test
  condition (the note on the test path), and silicon's gate-oxide spread of about ±3.4 % of f0 is not
  in any kit run and not seen by ITEST either.
- Under mismatch 7 of 30 trimmed samples lie more than 2 % from 1 kHz at the test condition, and two lie
  more than 3 % from it, the worst 3.33 % (trim bench, 30 seeded samples at tt, extracted core). The row on the trimmed test
  error is judged at the corners without mismatch; the samples are judged by their spread.
- The grid is run without mismatch.
- Mismatch was run only at tt. Under mismatch the HP output at f0/10 reads -23.3 dB at worst over 30
  samples, -31.7 dB on average with a spread (one sigma) of 6.1 dB, against -32.3 dB nominal (ac bench, tt,
  extracted core, ``make plots``). The worst sample would miss the project's -26 dB row, which is judged
  only at the nominal corners. The HP null spread is recorded, not gated. Its cause is the slope factor's rise with
  current density (the note on the slope factor).
- The HP output sinks a pulse at power-up, up to 2.1 uA at tt, 0.22 uA at fast and 0.16 uA at sf_cold
  (startup bench, extracted core), as the bias arrives. It comes from the HP expander on the input loop's v_in,
  which winds up before the cascode line rises (the note on channel start-up). The next stage must
  tolerate it.
- The state preset was studied for supply ramps of 10 us to 1 ms (startup bench, schematic, the note on
  channel start-up). The sign-off benches use a 100 us ramp.
- The output compliance was not swept. Every bench loads the outputs with a pfet diode to VDD. ITEST was
  judged only with the pad at 0.9 V.
- The supply-current limit applies at tt alone. Over the grid the highest figure is 277.6 nA at ff,
  1.98 V and 70 C with low R and C (idd bench, extracted core, ``make crossings``).
- dr was not run over the grid, because it takes about 20 minutes a point. It is judged at the five
  locked corners.
- The well junctions beside the core are capacitors that follow the kit's junction parameters, temp_c
  and the supply at the source nodes' operating voltage. Their leakage and their change with the signal
  are left out.
- Magic's extraction takes the met2 fill block under the VSS plate as a shield, so the extracted states
  carry about 18 fF less than the same drawing without the blocks, under 0.1 % of C1 and C2 (the note on
  the core's protection).
- The supply rejection is set by the bias block's uncascoded pfet copies and is poor at sf_cold
  (+2.26 dB against I_O per volt, supply bench, extracted core). A 10 mV supply tone at f0 there equals an
  input modulation index of 0.013. The next stage and the chip's supply filtering must allow for it.
- The function bench's tone is fixed at 1.2 nA peak, a quarter of an I_O of 4.8 nA, while I_P at tt is
  5.03 nA, so its modulation index is slightly below 0.25.
