Spilda whole channel from a supply ramp, 1 kHz tone at modulation index 0.25
.include benches/channel.spice

* the amplitude is a quarter of the nominal I_O of 4.8 nA
Vdd VDD 0 pwl(0 0 100u {vdd})
Ven ENABLE 0 0
Vpad PAD 0 0.9
Iin 0 SIGNAL dc 0 sin(0 1.2n 1k)
Vsignal SIGNAL IIN 0

* A 10 us step limit, as the startup bench has. With 5 us the transient stalled early in the ramp at sf,
* 1.98 V, 70 C with low R and C.
.control
tran 2u 20m 0 10u
set wr_singlescale
set wr_vecnames
wrdata function.txt i(v.xh.vbp) i(v.xh.vlp) i(v.xh.vhp) i(vsignal) v(iin) v(xdut.vin) v(xdut.vbp) v(xdut.vlp) v(xdut.vref) v(xdut.vcn) v(xdut.vcp) v(xdut.ib1) v(xdut.ib2) v(xdut.vr) v(xdut.s1) v(xdut.s2) i(v.xh.vprobe)
.endc
.end
