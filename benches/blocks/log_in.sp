log_in block bench: operating point, input capacitance, inversion coefficient and distortion of v_in

* I_O is PTAT, 4.8 nA at 27 C
.param m=0.5 nf=1

Vdd vdd 0 {vdd}
Vddc vddc vdd 0

* CASCODE GATE LINE
Bref vdd vcn I=4.8n*(temper+273.15)/300.15
XTC vcn vcn vref 0 sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTU vref vref 0 0 sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4

* BIAS CURRENTS
Bbias vdd bias I=4.8n*(temper+273.15)/300.15
Vbias bias iin 0
Bfol ifol 0 I={nf}*4.8n*(temper+273.15)/300.15

* SIGNAL SOURCE
* Vret is moved to the operating voltage of IIN before any analysis, so Rsrc carries no DC.
Bsig 0 iin I={m}*4.8n*(temper+273.15)/300.15*sin(2*pi*1k*time)
Iac 0 iin dc 0 ac 1
Rsrc iin vret 10G
Csrc iin vret 0.3p
Vret vret 0 0.75

XDUT vddc 0 iin vin ifol vcn log_in

* LOADS ON VIN
* input E cell of the core, its source node held near 0.12 V
Eedrn edrn 0 vref 0 1
Vesrc esrc 0 0.12
XME edrn vin esrc esrc sky130_fd_pr__nfet_01v8 W=256 L=2 ad=74.24 as=74.24 pd=512.58 ps=512.58
* HP expander with its cascode, read in place of the next stage's mirror
Vexp xout 0 0.9
XTCX xout vcn xdrn 0 sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMX xdrn vin 0 0 sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
Cwvin vin 0 20f

* REPLICA FOR THE SPECIFIC CURRENT
Espd spd 0 vref 0 1
Vspd spd spd2 0
Vspg spg 0 0.3
XMSP spd2 spg 0 0 sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4

.nodeset v(iin)=0.72 v(vin)=0.31 v(xdut.drain)=0.31 v(xdut.drive)=0.82 v(xdut.tail)=0.39 v(xdut.load)=1.3

.control
set noaskquit

* OPERATING POINT
op
let vop = v(iin)
alter vret dc = vop
op
let io = i(vbias)
let iin_v = v(iin)
let vgs_log_v = v(vin)
let ilog = -i(vexp)
let ilog_err_pct = 100*(ilog - io)/io
let idd_cell_na = -i(vddc)*1e9
let idd_over_io = -i(vddc)/io
let vmax = v(vdd) + 0.3
let nodes = vector(8)
let nodes[0] = v(iin)
let nodes[1] = v(vin)
let nodes[2] = v(ifol)
let nodes[3] = v(xdut.drain)
let nodes[4] = v(xdut.drive)
let nodes[5] = v(xdut.tail)
let nodes[6] = v(xdut.load)
let nodes[7] = v(xdut.nbias)
let node_range_ok = (vecmin(nodes) gt -0.3) and (vecmax(nodes) lt vmax)
set ilogv = $&ilog
print iin_v vgs_log_v ilog_err_pct idd_cell_na idd_over_io node_range_ok

* INPUT CAPACITANCE
* At 3 MHz the loop gain is below 0.01, so the admittance is that of the node.
* C is the 22 pF of an integrator node, and the 0.3 pF of Csrc counts in C_in.
ac lin 1 3meg 3meg
let cin = imag(1/v(iin))/(2*pi*3meg)
let cin_block_ff = (cin - 0.3e-12)*1e15
let cin_over_c = cin/22e-12
print cin_block_ff cin_over_c

* INVERSION COEFFICIENT
* The specific current is where gm/I of the replica falls to 0.618 of its weak-inversion value.
dc vspg 0.1 1.2 1m
let isp = i(vspd)
let gnorm = deriv(ln(isp))/vecmax(deriv(ln(isp)))
meas dc ispec find isp when gnorm=0.618 fall=1
let ic_log = $ilogv/ispec
let ic_log_1p8 = 1.8*ic_log
print ic_log ic_log_1p8

* DISTORTION
* Five whole periods after two periods of settling, harmonics 2 to 9.
tran 0.5u 7m 0 0.5u
linearize
let sel = (time ge 2m) and (time lt 7m)
let ix = -i(vexp)
let w = 2*pi*1k
let h1 = sqrt(mean(sel*ix*sin(w*time))^2 + mean(sel*ix*cos(w*time))^2)
let hsum = 0
let k = 2
while k le 9
  let hsum = hsum + mean(sel*ix*sin(k*w*time))^2 + mean(sel*ix*cos(k*w*time))^2
  let k = k + 1
end
let thd_pct = 100*sqrt(hsum)/h1
print thd_pct
.endc
.end
