.subckt bias VDD VSS IP VCN VCP IB1 IB2 IREF ILOG ITM IDAMP IFOL ILEAK

* NFET REFERENCE
* one NB unit is W=8 L=20 at I_O/2, 160 um2 for about 1 % sigma a copy; copies are whole units
* every unit is its own instance, because copies made with m= share one mismatch draw
* I_P enters through a cascode-type diode, so the master copy's cascode holds its drain at NBG
* (the weak-inversion Early voltage is near 9 V even at L = 20)
XN0a NBG NBG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN0b NBG NBG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNC0a IP IP NBG VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNC0b IP IP NBG VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN1a QN1 NBG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN1b QN1 NBG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNC1a PM IP QN1 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNC1b PM IP QN1 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* damping sink, I_O/Q with Q = 2, and 1/16 more for node 2's E+ mirror
* That mirror's lag (about 5 us at 128 um2 a side) takes 2 pi f0 times the lag, about 0.03, off 1/Q.
* Gate oxide sets both the lag and most of C, so the extra damping holds at every corner. W = 8.5
* rather than another copy, because at W = 8 the current already goes as W.
XNDAMP IDAMP NBG VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=20 ad=2.47 as=2.47 pd=17.58 ps=17.58

* leak of about I_O/130 from the LP state, which leaves no DC state with that node resting near VDD
* W = 1 because the kit's W = 0.42 bin gives a singular operating point at ss and 0 C
XNL1 ILEAK NBG NL1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL2 NL1 NBG NL2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL3 NL2 NBG NL3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL4 NL3 NBG NL4 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL5 NL4 NBG NL5 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL6 NL5 NBG NL6 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL7 NL6 NBG NL7 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL8 NL7 NBG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias for the input compressor, I_O
XNFOLa IFOL NBG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNFOLb IFOL NBG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PFET MASTER AND COPIES
* one PB unit is W=8 L=20 at I_O/2
XPMa PM PM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPMb PM PM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the weak-inversion Early voltage is near 10 V even at L = 20, so the copies that set f0 are cascoded
* the cascodes are low-threshold pfets because two regular V_SG do not fit in 1.62 V at 0 C
XPB1a QB1 PM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB1b QB1 PM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB1c QB1 PM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB1d QB1 PM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB1e QB1 PM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB1f QB1 PM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB1g QB1 PM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB1h QB1 PM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCB1a IB1 VCP QB1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCB1b IB1 VCP QB1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCB1c IB1 VCP QB1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCB1d IB1 VCP QB1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB2a QB2 PM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB2b QB2 PM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB2c QB2 PM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB2d QB2 PM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB2e QB2 PM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB2f QB2 PM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB2g QB2 PM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB2h QB2 PM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCB2a IB2 VCP QB2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCB2b IB2 VCP QB2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCB2c IB2 VCP QB2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCB2d IB2 VCP QB2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPREFa QREF PM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPREFb QREF PM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPREFc QREF PM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPREFd QREF PM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCREFa IREF VCP QREF VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCREFb IREF VCP QREF VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPLOGa ILOG PM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPLOGb ILOG PM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
* private copy for the test mirror, 2 I_O, cascoded as the f0 copies are so that ITEST follows them
XPTMa QTM PM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPTMb QTM PM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPTMc QTM PM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPTMd QTM PM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCTMa ITM VCP QTM VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCTMb ITM VCP QTM VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPCNa VCN PM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPCNb VCN PM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CASCODE LINES
* a PC (low-threshold pfet, W=8 L=1) on a PB, both at I_O, holds every cascoded PB copy at the master's drain voltage
XN2a VCP NBG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2b VCP NBG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKPC VCP VCP KP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKPBa KP KP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKPBb KP KP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* a TC on a TU, both at I_O, so every TC cascode holds its translinear drain at V_GS of a TU
XKC VCN VCN KX VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.3 as=2.3 pd=17 ps=17
XKUa KX KX VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKUb KX KX VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKUc KX KX VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKUd KX KX VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* WIRE LOADS
Cw1 IP VSS 10f
Cw2 PM VSS 20f
Cw3 VCN VSS 20f
Cw4 VCP VSS 20f
.ends bias
