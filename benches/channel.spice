* CHANNEL UNDER TEST
* the deck drives VDD, ENABLE, PAD and IIN
.include cells/spilda.spice
.include benches/fixture.spice

XDUT VDD 0 IIN OBP OLP OHP TEST_EN ITEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 spilda
XH IIN OBP OLP OHP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 harness

* TRIM PINS
* the default code, 18 (TRIM4 and TRIM1 high), through 1 kOhm as the chip's fuses would drive them;
* a bench sets another code with trim_code
.param trim_code = 18
Vtrim0 CODE0 0 {vdd*(trim_code - 2*floor(trim_code/2))}
Vtrim1 CODE1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
Vtrim2 CODE2 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
Vtrim3 CODE3 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
Vtrim4 CODE4 0 {vdd*(floor(trim_code/16) - 2*floor(trim_code/32))}
Rtrim0 CODE0 TRIM0 1k
Rtrim1 CODE1 TRIM1 1k
Rtrim2 CODE2 TRIM2 1k
Rtrim3 CODE3 TRIM3 1k
Rtrim4 CODE4 TRIM4 1k
Ren ENABLE TEST_EN 1k
Rpad PAD ITEST 1k

.nodeset v(xdut.vin)=0.32 v(xdut.vbp)=0.34 v(xdut.vlp)=0.34 v(xdut.vref)=0.34 v(xdut.ib1)=0.34 v(xdut.ib2)=0.34
.nodeset v(xdut.s1)=0.08 v(xdut.s2)=0.08
