Spilda core block bench: loop exponent, source nodes and inversion levels
.include benches/channel.spice

Vdd VDD 0 {vdd}
Ven ENABLE 0 0
Vpad PAD 0 0.9
Iin 0 IIN dc 0

* NODE CAPACITANCE
* AC current into each state node; above 50 kHz the node's admittance is its capacitance
Ic1 0 xdut.vbp dc 0 ac 0
Ic2 0 xdut.vlp dc 0 ac 0

* REPLICAS
* Each translinear device is copied with its terminals on buffered copies of the channel's nodes, and the
* copy's drain source reads its current, because the tool renumbers devices and @m[id] is not available.
* The copies follow the channel's wiring (the log device's cascoded drain, E-cell bodies on their source node)
* and must change with it.
ein cin 0 xdut.vin 0 1
ebp cbp 0 xdut.vbp 0 1
elp clp 0 xdut.vlp 0 1
eref cref 0 xdut.vref 0 1
es1 cs1 0 xdut.s1 0 1
es2 cs2 0 xdut.s2 0 1

* log device and reference diode
edlog dlog 0 xdut.xlog.drain 0 1
xlog dlog cin 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
edref dref 0 xdut.vref 0 1
xref dref cref 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4

* E cells and follower references
edi1 di1 0 xdut.xcore.d1 0 1
xi1 di1 cin cs1 cs1 sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.6 as=18.6 pd=129 ps=129
edi2 di2 0 xdut.xcore.d2 0 1
xi2 di2 cref cs1 cs1 sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.6 as=18.6 pd=129 ps=129
edi3 di3 0 xdut.vbp 0 1
xi3 di3 clp cs1 cs1 sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.6 as=18.6 pd=129 ps=129
edi4 di4 0 xdut.xcore.d4 0 1
xi4 di4 cbp cs2 cs2 sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.6 as=18.6 pd=129 ps=129
edi5 di5 0 xdut.vlp 0 1
xi5 di5 cref cs2 cs2 sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.6 as=18.6 pd=129 ps=129
edr1 dr1 0 xdut.ib1 0 1
xr1 dr1 cbp cs1 cs1 sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.6 as=18.6 pd=129 ps=129 m=4
edr2 dr2 0 xdut.ib2 0 1
xr2 dr2 clp cs2 cs2 sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.6 as=18.6 pd=129 ps=129 m=4

* UNIT DEVICES
* diode-connected TU and E-cell units for I_spec, on a 100 s ramp from 0.05 V to 1.2 V
vtu tu 0 dc 0 pwl(0 0.05 100 1.2)
xtu tu tu 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
ete te 0 tu 0 1
xte te te 0 0 sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.6 as=18.6 pd=129 ps=129

.control
op
let input_node = v(iin)
alter v.xh.vreturn dc = $&input_node
op
print all > op.txt

* INPUT STEP
* -2 % and +2 % of I_O
let current = v(xdut.vr)*abs(i(v.xh.vprobe))/0.05
let step = 0.02*current
set step_up = "$&step"
let step = -0.02*current
set step_down = "$&step"
alter iin dc = $step_down
op
print all > op_low.txt
alter iin dc = $step_up
op
print all > op_high.txt
alter iin dc = 0

alter ic1 ac = 1
ac lin 1 100k 100k
let c1 = imag(1/v(xdut.vbp))/(2*pi*1e5)
echo "c1_pf = $&c1" > capacitance.txt
alter ic1 ac = 0
alter ic2 ac = 1
ac lin 1 100k 100k
let c2 = imag(1/v(xdut.vlp))/(2*pi*1e5)
echo "c2_pf = $&c2" >> capacitance.txt
alter ic2 ac = 0

* UNIT CURVES
* They come from a slow transient ramp, because a DC sweep solves the whole channel afresh with gmin
* stepping at every point (about 0.3 s a point). The gate charging current stays below 0.1 %.
save v(tu) i(vtu) i(ete)
tran 0.1 100
set wr_singlescale
set wr_vecnames
wrdata units.txt v(tu) i(vtu) i(ete)
.endc
.end
