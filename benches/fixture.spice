* BENCH FIXTURE
* the signal's source impedance, the next stage's mirror input on each output and a probe of the PTAT resistor's kind
.subckt harness IIN OBP OLP OHP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
XSOURCE IIN RETURN source_impedance
* the deck sets Vreturn to the input node's own voltage, so the source draws no DC
Vreturn RETURN 0 0.6

Vload SUPPLY 0 {vdd}
Vbp OBP LBP 0
Vlp OLP LLP 0
Vhp OHP LHP 0
XLBP LBP SUPPLY next_stage
XLLP LLP SUPPLY next_stage
XLHP LHP SUPPLY next_stage

* a copy of the PTAT resistor at the channel's code gives its value at this corner, and so I_O = V(VR)/R
Vprobe PROBE 0 0.05
XRPROBE PROBE 0 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ptat_resistor tcorner={temp_c}
.ends harness

.subckt source_impedance IN RETURN
Rsource IN RETURN 10G
Csource IN RETURN 0.3p
.ends source_impedance

.subckt next_stage OUT SUPPLY
XMLOAD OUT OUT SUPPLY SUPPLY sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends next_stage
