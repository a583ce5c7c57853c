Series RLC band-pass currents at 1006 Hz and 958 Hz with Q = 2, as the trim bench's AC tables
* the current through XH's Vbp peaks at f0 = 1/(2 pi sqrt(L C)), Q = sqrt(L/C)/R
.param f0 = 1006
.param inductance = 10m
.param capacitance = {1/((2*3.141592653589793*f0)*(2*3.141592653589793*f0)*inductance)}
.subckt harness IN
Vbp IN A 0
R1 A B {sqrt(inductance/capacitance)/2}
L1 B C {inductance}
C1 C 0 {capacitance}
.ends harness
Vs IN 0 dc 0 ac 1
XH IN harness
.control
set wr_singlescale
set wr_vecnames
ac dec 200 300 3000
wrdata trim_ac_test.txt i(v.xh.vbp)
alterparam f0 = 958
reset
ac dec 200 300 3000
wrdata trim_ac_corner.txt i(v.xh.vbp)
.endc
.end
