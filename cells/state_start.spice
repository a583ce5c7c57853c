.subckt state_start VDD VSS VREF VBP VLP

* HOLD
* xlift lifts hold with the supply ramp, so the switches tie both states to VREF, which is their DC value
* (X_1 = X_2 = X_R). Only VREF's own current discharges hold, so the states are let go after the bias, the
* log loop and the followers have settled, at every corner and for ramps of 10 us to 1 ms. Afterwards hold
* rests at VSS.
xlift VDD hold sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF, lifts hold to 0.9 VDD over the gates below
xrelease hold VREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ I_O/80 at VREF's value, so hold falls 0.45 V/ms at tt and lets go 0.5 ms (fast) to 1.7 ms (slow) after VREF settles

* SWITCHES
* Once released, both sides lie within a few mV of each other with the gate 0.3 V below them. The channel
* then leaks under 0.1 fA and the junction 1 fA (0.13 pA at fast), and each switch adds 1 fF to a 22 pF state.
xbp VBP hold VREF VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 7 kohm on at tt, 10 kohm at slow
xlp VLP hold VREF VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xbp
.ends state_start
