.subckt ptat VDD VSS IP VR

* PAIR
* M1 is one unit and M2 three, all in weak inversion with the bodies on VSS. A unit is two W=10 L=5
* devices in series, because the upper one halves the drain-voltage error of the kit's low weak-inversion
* Early voltage at the same gate area. M1 is a diode and needs no stack, but it is built from the same unit
* so that the kit's threshold shifts, which depend on geometry, are equal on both sides and cancel.
xm1t1 gn gn m1 VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1b1 m1 gn VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2t1 gp gn m2 VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2t2 gp gn m2 VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2t3 gp gn m2 VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2b1 m2 gn VR VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2b2 m2 gn VR VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2b3 m2 gn VR VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* COEFFICIENT PATH
* Five unit tops over one low-threshold device, in parallel with the three units of M2. The low-threshold
* device weakens against the regular ones as the temperature rises, because its threshold sits about 0.1 V
* lower, so the path's share of M2 falls and V(VR) rises by about 700 ppm/K instead of U_T's 3350 ppm/K.
* That cancels the resistor's own coefficient. The tops limit the path while the low-threshold device is
* strong, which keeps V(VR) close to linear in temperature. The kit moves this device about 4 mV further
* than the regular ones at ss and ff, and that term is left in the f0 budget.
xm2c1 gp gn mc VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2c2 gp gn mc VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2c3 gp gn mc VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2c4 gp gn mc VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2c5 gp gn mc VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2l mc gn VR VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ W sets the coefficient with the M2 count, 120 um2 for matching

* RESISTOR
* VR takes the cell ptat_resistor beside this one, to VSS. V(VR) is about 1.06 U_T ln 8 at 27 C, 1.14 at
* 0 C and 0.95 at 70 C, so I_P follows U_T over the resistor at 25 C.

* PFET MIRROR
* Each side is eight W=2 L=20 devices in series (L=160, 320 um2), because the kit's models end at L=20.
* The low W/L keeps the mirror in moderate inversion for matching, and the mirror sets most of sigma(I_P).
xm4a gp gp m41 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4b m41 gp m42 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4c m42 gp m43 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4d m43 gp m44 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4e m44 gp m45 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4f m45 gp m46 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4g m46 gp m47 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4h m47 gp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3a gn gp m31 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3b m31 gp m32 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3c m32 gp m33 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3d m33 gp m34 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3e m34 gp m35 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3f m35 gp m36 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3g m36 gp m37 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3h m37 gp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT
* Long devices in place of a cascode, because a cascode bias would cost another branch of current.
* The stack holds I_P within 0.2 % for IP from 0.3 V to 1.0 V.
xm5a IP gp m51 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5b m51 gp m52 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5c m52 gp m53 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5d m53 gp m54 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5e m54 gp m55 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5f m55 gp m56 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5g m56 gp m57 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5h m57 gp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* START-UP
* xlift lifts kick with the supply ramp, so xkick pulls the pfet gates down until the loop carries
* current and xsense discharges kick. Afterwards kick rests at VSS and only leakage flows.
xlift VDD kick sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xkick gp kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L of the former W=0.42 L=4, off the W=0.42 bin
xsense kick gn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
* Estimated for the gate lines across the pair and mirror arrays, the serpentine and the output route.
cwgn gn VSS 10f
cwgp gp VSS 10f
cwsrc VR VSS 5f
cwip IP VSS 10f

.ends ptat
