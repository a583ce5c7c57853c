Spilda supply current with test mode off and no input signal, from a transient after start-up
.include benches/channel.spice

Vdd VDD 0 pwl(0 0 100u {vdd})
Ven ENABLE 0 0
Vpad PAD 0 0.9
Iin 0 SIGNAL dc 0
Vsignal SIGNAL IIN 0

.control
* The startup bench's steps. With 5 us and a 20 us limit the transient crawled through the bias's
* arrival at ff, 1.62 V, 70 C, high R and C (22 minutes against about 30 s), for the same figure.
tran 2u 14m 0 10u
meas tran supply_a avg i(vdd) from=12m to=14m
let idd = -supply_a*1e9
echo "idd_na = $&idd"
set wr_singlescale
set wr_vecnames
wrdata end.txt v(iin) v(xdut.vin) v(xdut.vbp) v(xdut.vlp) v(xdut.vref) v(xdut.vcn) v(xdut.vcp) v(xdut.ib1) v(xdut.ib2) v(xdut.vr) v(xdut.s1) v(xdut.s2) i(v.xh.vprobe)
.endc
.end
