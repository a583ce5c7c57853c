Start-up waveforms of known settling for the start-up bench
* states rise from 1 ms with tau = 0.5 ms (BP) and 0.25 ms (LP)
.subckt channel
Vr VR 0 pwl(0 0 190u 0 200u 0.055)
Vstep STEP 0 pwl(0 0 1m 0 1.001m 0.33)
Rbp STEP VBP 1k
Cbp VBP 0 0.5u
Rlp STEP VLP 1k
Clp VLP 0 0.25u
.ends channel

* output sinks, with a BP source pulse at 2 ms and an HP pulse before the ramp ends
.subckt harness
Vbp OBP 0 0
Vlp OLP 0 0
Vhp OHP 0 0
Ibp OBP 0 pwl(0 0 100u 40n 2m 40n 2.01m -500n 2.05m -500n 2.06m 40n)
Ilp OLP 0 pwl(0 0 100u 20n 1.5m 20n 1.51m 300n 1.55m 300n 1.56m 20n)
Ihp OHP 0 pwl(0 0 40u 0 50u 1u 60u 1u 70u 0 100u 20n 3m 20n 3.01m 120n 3.05m 120n 3.06m 20n)
.ends harness

Vdd VDD 0 pwl(0 0 100u 1.8)
XDUT channel
XH harness

.control
tran 10u 10m 0 10u
linearize
set wr_singlescale
set wr_vecnames
wrdata startup_waves.txt v(vdd) v(xdut.vr) v(xdut.vbp) v(xdut.vlp) i(v.xh.vbp) i(v.xh.vlp) i(v.xh.vhp)
.endc
.end
