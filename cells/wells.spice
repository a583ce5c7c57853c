.subckt wells VDD VSS S1 S2

* ISOLATED P-WELLS OF THE E CELLS
* Each node's E cells and follower reference share one p-well, tied to that node's source node, in its own
* deep n-well on VDD. Magic extracts no device for these junctions, so they stand here beside the core and
* reach the extracted core through S1 and S2. The kit's diode models are not used, because their 0.9 nohm
* series resistance moved the channel's operating point to a latched follower (S1 at 0.4 mV). Each junction
* is the capacitance of the kit's pw2dn or ps2dn model at its operating bias instead, written out below so
* that it follows the corner.
* Magic's extraction already carries 162 fF and 141 fF of linear well capacitance from S1 and S2 to VDD, so
* only the rest of the junction stands here. A schematic run of the core misses that part.

* JUNCTION MODEL
* Area and sidewall parts as the kit's models give them, C0*(1 + cta*dT)*(1 + V/(pb - tpb*dT))^-mj, with
* tlevc = 1. C0 scales with the corner's sw_pw_dnw_cj or sw_dnw_sub_cj. dT runs from 27 C, the nominal
* temperature at which ngspice evaluates the kit's diodes (it does not read their tref = 30 as tnom), to
* temp_c, because ngspice reads no temperature in expressions.
.param delta_t = {temp_c - 27}
.param pw_area = {sw_pw_dnw_cj*1e-12*(1 + 1.6157e-3*delta_t)}                  $ F/um2 at zero bias
.param pw_side = {3.743e-16*sw_pw_dnw_cj/3.824e-4*(1 + 8e-4*delta_t)}         $ F/um
.param dn_area = {sw_dnw_sub_cj*1e-12*(1 + 1.6157e-3*delta_t)}
.param dn_side = {8.1664e-16*sw_dnw_sub_cj/7.743e-5*(1 + 8e-4*delta_t)}
.param pw_area_pot = {0.58758 - 2.5003e-3*delta_t}
.param side_pot = {0.5348 - 1.675e-3*delta_t}                                 $ both sidewalls
.param dn_area_pot = {0.5348 - 2.5003e-3*delta_t}

* P-WELLS TO DEEP N-WELL
* Reverse biased by VDD less the source node's operating voltage, 67 mV and 66 mV at tt.
* A junction that is not larger than Magic's part fails the run instead of standing as zero or negative.
.param bias1 = {vdd - 0.067}
.param bias2 = {vdd - 0.066}
* p-well 1: 1283.8 um2, 178.1 um, junction 355.4 fF at tt
.param junction1 = {1283.8*pw_area*(1 + bias1/pw_area_pot)**(-0.33982) + 178.1*pw_side*(1 + bias1/side_pot)**(-0.23357)}
.param rest1 = {junction1 - 162e-15}
CPW1 S1 VDD {rest1/(rest1 > 0)}
* p-well 2: 1118.1 um2, 159.8 um, junction 310.7 fF at tt
.param junction2 = {1118.1*pw_area*(1 + bias2/pw_area_pot)**(-0.33982) + 159.8*pw_side*(1 + bias2/side_pot)**(-0.23357)}
.param rest2 = {junction2 - 141e-15}
CPW2 S2 VDD {rest2/(rest2 > 0)}

* DEEP N-WELLS TO SUBSTRATE
* Reverse biased by VDD; a supply capacitance, part of which Magic also extracts
* 1560.0 um2, 190.1 um, 174.2 fF at tt
.param deep1 = {1560.0*dn_area*(1 + vdd/dn_area_pot)**(-0.49) + 190.1*dn_side*(1 + vdd/side_pot)**(-0.20024)}
CDN1 VDD VSS {deep1/(deep1 > 0)}
* 1366.8 um2, 171.8 um, 155.8 fF at tt
.param deep2 = {1366.8*dn_area*(1 + vdd/dn_area_pot)**(-0.49) + 171.8*dn_side*(1 + vdd/side_pot)**(-0.20024)}
CDN2 VDD VSS {deep2/(deep2 > 0)}
.ends wells
