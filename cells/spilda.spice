.subckt spilda VDD VSS IIN IBP ILP IHP TEST_EN ITEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
XPTAT VDD VSS IP VR ptat
XRES VR VSS VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ptat_resistor
XBIAS VDD VSS IP VCN VCP IB1 IB2 VREF IIN ITM VBP IFOL VLP bias
XLOG VDD VSS IIN VIN IFOL VCN log_in
XCORE VDD VSS VIN VBP VLP VREF IB1 IB2 VCN VCP S1 S2 IB1 IB2 core
XWELL VDD VSS S1 S2 wells
XEXP VDD VSS VIN VBP VLP VREF IBP ILP IHP VCN exp_out
XTEST VDD VSS TEST_EN ITEST ITM VCN test_mirror
XSTART VDD VSS VREF VBP VLP state_start

* WIRE LOADS
* routes between the blocks, about 0.1 fF/um; the wiring inside the core comes from its extraction
Cw1 VIN VSS 20f
Cw2 VBP VSS 10f
Cw3 VLP VSS 10f
Cw4 VREF VSS 20f
Cw5 VCN VSS 30f
Cw7 VCP VSS 20f
Cw6 IIN VSS 10f
.ends spilda
