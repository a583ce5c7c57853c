Spilda start-up of the PTAT and the filter states after a supply ramp
.include benches/channel.spice

Vdd VDD 0 pwl(0 0 100u {vdd})
Ven ENABLE 0 0
Vpad PAD 0 0.9
Iin 0 SIGNAL dc 0
Vsignal SIGNAL IIN 0

.control
tran 2u 20m 0 10u
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdd) v(iin) v(xdut.vin) v(xdut.vbp) v(xdut.vlp) v(xdut.vref) v(xdut.vcn) v(xdut.vcp) v(xdut.ib1) v(xdut.ib2) v(xdut.vr) v(xdut.s1) v(xdut.s2) i(v.xh.vprobe) i(v.xh.vbp) i(v.xh.vlp) i(v.xh.vhp)
.endc
.end
