.subckt ptat_resistor TOP BOTTOM VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 tcorner={temp_c}

* TEMPERATURE COEFFICIENT
* ngspice drops res_xhigh_po's tc1 and tc2, because the kit's body is a behavioural element. Each
* body length is scaled by the kit's own coefficient instead, taken at tcorner (the corner's
* temp_c) with the kit's sheet resistance, so R(T) follows the kit and no simulator temperature is read.
.param rtc1 = {-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}
.param rdt = {tcorner - 25}
.param rscale = {1 + rtc1*rdt + 2.7e-6*rdt*rdt}
* leff = l - 0.0592 in the kit's model, so the body scales exactly
.param rsegment = {0.0592 + (28.025 - 0.0592)*rscale}

* FIXED PART
* 42 unit segments of 28.025 um at 25 C. With the 13 units that the default code leaves open the string
* is 55 units, 1541.4 um, which puts f0 at the geometric centre of the limits over the corner grid.
* Equal short segments keep the kit model away from its false operating point at hundreds of volts,
* and every segment is its own instance, so each draws its own mismatch.
XF1 TOP F1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF2 F1 F2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF3 F2 F3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF4 F3 F4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF5 F4 F5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF6 F5 F6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF7 F6 F7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF8 F7 F8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF9 F8 F9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF10 F9 F10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF11 F10 F11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF12 F11 F12 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF13 F12 F13 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF14 F13 F14 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF15 F14 F15 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF16 F15 F16 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF17 F16 F17 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF18 F17 F18 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF19 F18 F19 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF20 F19 F20 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF21 F20 F21 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF22 F21 F22 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF23 F22 F23 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF24 F23 F24 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF25 F24 F25 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF26 F25 F26 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF27 F26 F27 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF28 F27 F28 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF29 F28 F29 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF30 F29 F30 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF31 F30 F31 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF32 F31 F32 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF33 F32 F33 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF34 F33 F34 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF35 F34 F35 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF36 F35 F36 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF37 F36 F37 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF38 F37 F38 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF39 F38 F39 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF40 F39 F40 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF41 F40 F41 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XF42 F41 P16 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}

* TRIM PARTS
* 16, 8, 4, 2 and 1 units, largest at the top; each part is shorted by its switch while TRIM<k> is high,
* so R runs from 73 units at code 0 to 42 units at code 31 (0.764 to 1.327 of the default) and a larger
* code gives a higher f0. The parts sit at the string's low end, where no node rises above about 25 mV, so a
* switch's gate at VDD has it hard on even at 1.62 V.
XP16_1 P16 P16_1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XP16_2 P16_1 P16_2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XP16_3 P16_2 P16_3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XP16_4 P16_3 P16_4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XP16_5 P16_4 P16_5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XP16_6 P16_5 P16_6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XP16_7 P16_6 P16_7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XP16_8 P16_7 P16_8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XP16_9 P16_8 P16_9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XP16_10 P16_9 P16_10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XP16_11 P16_10 P16_11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XP16_12 P16_11 P16_12 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XP16_13 P16_12 P16_13 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XP16_14 P16_13 P16_14 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XP16_15 P16_14 P16_15 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XP16_16 P16_15 P8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XP8_1 P8 P8_1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XP8_2 P8_1 P8_2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XP8_3 P8_2 P8_3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XP8_4 P8_3 P8_4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XP8_5 P8_4 P8_5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XP8_6 P8_5 P8_6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XP8_7 P8_6 P8_7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XP8_8 P8_7 P4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XP4_1 P4 P4_1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XP4_2 P4_1 P4_2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XP4_3 P4_2 P4_3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XP4_4 P4_3 P2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XP2_1 P2 P2_1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XP2_2 P2_1 P1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}
XP1_1 P1 BOTTOM VSS sky130_fd_pr__res_xhigh_po w=0.35 l={rsegment}

* SWITCHES
* W=2 L=1: 2.1 kOhm on at ss, 1.62 V and 0 C, under 1 % of a unit segment (about 250 kOhm there), and
* 0.6 pA off at ff and 70 C with 12.5 mV across it, 0.01 % of I_P. L = 1 rather than 0.5 for the lower
* off leakage at the same on-resistance. The 16-unit part's switch sees the most, about 14 mV at code 0.
XS4 P16 TRIM4 P8 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3 P8 TRIM3 P4 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2 P4 TRIM2 P2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1 P2 TRIM1 P1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS0 P1 TRIM0 BOTTOM VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
Cw1 F21 VSS 20f
.ends ptat_resistor
