.subckt test_mirror VDD VSS TEST_EN ITEST ITM VCN

* DIODE, 2 I_O
* four TUs (W=8 L=4, 128 um2 together) at I_O/2 each, half the mismatch of a single unit in ITEST;
* each unit is its own instance, because copies made with m= share one mismatch draw
XRDa DR ITM VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRDb DR ITM VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRDc DR ITM VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRDd DR ITM VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The cascode replica carries an output cascode's current from the same VCN, so the diode's drain DR
* sits where the output's drain does. The diode's gate is taken above it, which leaves ITM one V_GS
* high and room for the private copy's cascode at 1.62 V and 0 C (0.32 V at ss).
* W=2 L=4 is 16 times a TC's W/L, so the replica still has about 0.1 V across it under ITM, and the
* long channel keeps its drain-induced shift against the output cascodes to about 3 mV.
XRC ITM VCN DR VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT, 100 I_O
* 200 units of the diode's own size at its density, 6400 um2 so the output adds little to the
* diode's mismatch; the gate stays biased in both states.
* One instance with m=200 mult=200: the kit divides each instance's mismatch by sqrt(l*w*mult), so
* its one draw has the spread of 200 independent units' sum, and the transient benches solve one
* device here instead of 200. m alone would give the sum a single unit's spread.
XOD OD ITM VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=200 mult=200
XOC OC VCN OD VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=50 mult=50 $ 2 I_O each, as the replica
* the enable only opens the drain path; L = 1 keeps the off leakage at the pad low
XSW ITEST TEST_EN OC VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=21 ps=21

* WIRE LOADS
Cw1 ITM VSS 20f
Cw2 ITEST VSS 30f
.ends test_mirror
