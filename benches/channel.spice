* CHANNEL UNDER TEST
* the deck drives VDD, ENABLE, PAD and IIN
.include cells/spilda.spice
.include benches/fixture.spice

XDUT VDD 0 IIN OBP OLP OHP TEST_EN ITEST spilda
XH IIN OBP OLP OHP harness
Ren ENABLE TEST_EN 1k
Rpad PAD ITEST 1k

.nodeset v(xdut.vin)=0.32 v(xdut.vbp)=0.34 v(xdut.vlp)=0.34 v(xdut.vref)=0.34 v(xdut.ib1)=0.34 v(xdut.ib2)=0.34
.nodeset v(xdut.s1)=0.08 v(xdut.s2)=0.08
