.subckt core VDD VSS VIN VBP VLP VREF IB1 IB2 VCN VCP S1 S2 G1 G2

* NODE 1 (BP STATE)
* C1 is one 28 um square of MIM (about 1.6 pF) and 6318 um2 of native gate (about 19 pF), about 23 pF
* with the other gates. The MIM share is kept near 0.07 because the kit moves MIM by 11.5 % at its
* passive corners and gate oxide not at all; the square stays so that each node keeps some MIM.
XC1 VBP VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* Gate oxide, whose thickness the kit's corners do not move, carries most of C. The native
* thick-oxide nfets are inverted at the state's 0.27 V to 0.37 V with source, drain and body on VSS, and
* move under 0.5 % over the corners (3 fF/um2). Thin-oxide pfets inverted from VDD coupled the supply
* into the states and lost 7 % at 1.62 V; on VSS in accumulation they lost 10 % to 30 % at ff and 70 C.
XG1 VSS VBP VSS VSS sky130_fd_pr__nfet_03v3_nvt w=26 l=0.9 ad=7.54 as=7.54 pd=26.58 ps=26.58 m=270 $ five rows of 54 fingers; the kit bins W up to 101 um

* source-node follower, reference at I_B = 4 I_O
XMR1 IB1 VBP S1 S1 sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.6 as=18.6 pd=129 ps=129 m=4 $ four E units, so the E cells carry I_O X_k/X_j
XMS1 S1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=2 ad=15 as=15 pd=105 ps=105 $ 6.5 I_O; its gate is a port, joined to IB1 above, so the loop can be cut there
XCY1 IB1 VSS sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF, 70 deg against the source-node pole

* E+ from the input and from the reference, summed into one mirror
* E units are W/L 32 at L = 2, 128 um2 for about 1 % matching, with their bodies on the source node
XMI1 D1 VIN S1 S1 sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.6 as=18.6 pd=129 ps=129
XMI2 D2 VREF S1 S1 sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.6 as=18.6 pd=129 ps=129
* the cascodes hold the E+ drains at a TU's V_GS, as the reference's drain sits
XMK1 P1 VCN D1 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.3 as=2.3 pd=17 ps=17
XMK2 P1 VCN D2 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.3 as=2.3 pd=17 ps=17
* L = 4 keeps the mirror's pole near 100 kHz, where its phase lag moves Q by a few per cent
XMP1 P1 P1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=17 ps=17
XMP2 Q1 P1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=17 ps=17
* the output cascode keeps the mirror's two drains within about 0.15 V
XMQ2 VBP VCP Q1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.3 as=2.3 pd=17 ps=17

* E- from node 2
XMI3 VBP VLP S1 S1 sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.6 as=18.6 pd=129 ps=129

* NODE 2 (LP STATE)
* MIM and native gate, as for C1
XC2 VLP VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XG2 VSS VLP VSS VSS sky130_fd_pr__nfet_03v3_nvt w=26 l=0.9 ad=7.54 as=7.54 pd=26.58 ps=26.58 m=270

XMR2 IB2 VLP S2 S2 sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.6 as=18.6 pd=129 ps=129 m=4 $ four E units, so the E cells carry I_O X_k/X_j
XMS2 S2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=2 ad=15 as=15 pd=105 ps=105 $ 6.5 I_O; gate joined to IB2 above
XCY2 IB2 VSS sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF, 70 deg against the source-node pole

* E+ from node 1
XMI4 D4 VBP S2 S2 sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.6 as=18.6 pd=129 ps=129
XMK4 P2 VCN D4 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.3 as=2.3 pd=17 ps=17
* f0 and Q go as the root of this mirror's gain, so each side is 128 um2 (four W = 8 fingers) to match
* the E cells; its pole falls to about 25 kHz
XMP3 P2 P2 VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 ad=4.64 as=6.96 pd=34 ps=51
XMP4 Q2 P2 VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 ad=4.64 as=6.96 pd=34 ps=51
XMQ4 VLP VCP Q2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.3 as=2.3 pd=17 ps=17

* E- from the reference
XMI5 VLP VREF S2 S2 sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.6 as=18.6 pd=129 ps=129

* REFERENCE DIODE (2 I_O)
* a TU at 2 I_O sets X_R = K I_O with K = 2 for both reference E cells
XMD VREF VREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
.ends core
