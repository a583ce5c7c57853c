* CHANNEL WITH THE MODEL'S PROBES
.include benches/channel.spice

* NODE ADMITTANCE
* an AC current into one node at a time; the three runs give the admittance of the states and VREF
Ic1 0 xdut.vbp dc 0 ac 0
Ic2 0 xdut.vlp dc 0 ac 0
Ic3 0 xdut.vref dc 0 ac 0

* REPLICAS
* Copies of an E unit, the log device and the BP expander on buffered copies of the channel's nodes, as
* in the core block bench; each drain's copy source reads its current. Twins with the gate 1 mV above
* and below give the current per volt at the real bias from one operating point.
ebp mbp 0 xdut.vbp 0 1
elp mlp 0 xdut.vlp 0 1
ein min 0 xdut.vin 0 1
es1 ms1 0 xdut.s1 0 1
vup_bp mbp_up mbp 1m
vdown_bp mbp mbp_down 1m
vup_lp mlp_up mlp 1m
vdown_lp mlp mlp_down 1m
vup_in min_up min 1m
vdown_in min min_down 1m

* E- from node 2 into node 1
ee3 de3 0 xdut.vbp 0 1
xe3 de3 mlp ms1 ms1 sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.6 as=18.6 pd=129 ps=129
ee3u de3u 0 xdut.vbp 0 1
xe3u de3u mlp_up ms1 ms1 sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.6 as=18.6 pd=129 ps=129
ee3d de3d 0 xdut.vbp 0 1
xe3d de3d mlp_down ms1 ms1 sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.6 as=18.6 pd=129 ps=129

* log device
elog dlog 0 xdut.xlog.drain 0 1
xlog dlog min 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
elogu dlogu 0 xdut.xlog.drain 0 1
xlogu dlogu min_up 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
elogd dlogd 0 xdut.xlog.drain 0 1
xlogd dlogd min_down 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4

* BP expander, at the reference diode's current density
eout dout 0 xdut.xexp.eb 0 1
xout dout mbp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
eoutu doutu 0 xdut.xexp.eb 0 1
xoutu doutu mbp_up 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
eoutd doutd 0 xdut.xexp.eb 0 1
xoutd doutd mbp_down 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2

* E+ from node 1 into node 2, with twins whose drains sit 50 mV above and below, for the E cells' Early effect
es2 ms2 0 xdut.s2 0 1
ee4 de4 0 xdut.xcore.d4 0 1
xe4 de4 mbp ms2 ms2 sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.6 as=18.6 pd=129 ps=129
ee4h de4h 0 xdut.xcore.d4 0 1
vhigh_d4 de4hx de4h 50m
xe4h de4hx mbp ms2 ms2 sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.6 as=18.6 pd=129 ps=129
ee4l de4l 0 xdut.xcore.d4 0 1
vlow_d4 de4l de4lx 50m
xe4l de4lx mbp ms2 ms2 sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.6 as=18.6 pd=129 ps=129
