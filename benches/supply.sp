Spilda supply rejection at the BP output, AC from VDD and a 50 mV supply step
.include benches/channel.spice

* the step starts at 1 ms, from the operating point, and rises in 10 us
Vdd VDD 0 dc {vdd} ac 0 pwl(0 {vdd} 1m {vdd} 1.01m {vdd + 0.05})
Ven ENABLE 0 0
Vpad PAD 0 0.9
Iin 0 SIGNAL dc 0 ac 1
Vsignal SIGNAL IIN 0

.control
op
let input_node = v(iin)
alter v.xh.vreturn dc = $&input_node
op
print all > op.txt
* the step's levels are kept as variables, because the AC analyses replace the operating point's vectors
let stepped = v(vdd) + 0.05
set supply_low = $&v(vdd)
set supply_high = $&stepped
set wr_singlescale
set wr_vecnames

* SIGNAL TRANSFER
ac dec 40 100 10k
wrdata ac_signal.txt i(v.xh.vbp)

* SUPPLY TRANSFER
* The fixture's load supply is the next stage's VDD. The next stage's mirrors sit on the supply that the
* chip shares, so the ripple and the step reach them too, and the outputs' own response to their drain
* voltage counts.
alter iin ac = 0
alter vdd ac = 1
alter v.xh.vload ac = 1
ac dec 40 100 10k
wrdata ac_supply.txt i(v.xh.vbp) v(xh.supply)

* SUPPLY STEP
* ten periods at 1 kHz after the step, about 15 time constants of the BP envelope (2Q/w0)
alter @v.xh.vload[pwl] = [ 0 $supply_low 1m $supply_low 1.01m $supply_high ]
tran 5u 11m 0 5u
wrdata step.txt v(vdd) v(xh.supply) i(v.xh.vbp) i(v.xh.vprobe) v(iin) v(xdut.vin) v(xdut.vbp) v(xdut.vlp)
+ v(xdut.vref) v(xdut.vcn) v(xdut.vcp) v(xdut.ib1) v(xdut.ib2) v(xdut.vr) v(xdut.s1) v(xdut.s2)
.endc
.end
