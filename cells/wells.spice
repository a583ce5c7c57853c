.subckt wells VDD VSS S1 S2

* ISOLATED P-WELLS OF THE E CELLS
* Each node's E cells and follower reference share one p-well, tied to that node's source node, in its own
* deep n-well on VDD. Magic extracts no device for these junctions, so they stand here beside the core and
* reach the extracted core through S1 and S2. The values are the kit's pw2dn and ps2dn junction
* capacitances at the operating bias (tt) for the drawn wells. The kit's diode models are not used, because
* their 0.9 nohm series resistance moved the channel's operating point to a latched follower (S1 at 0.4 mV).
* Magic's extraction already carries 162 fF and 141 fF of linear well capacitance from S1 and S2 to VDD, so
* only the rest of the junction stands here. A schematic run of the core misses that part.
* p-well 1: 1283.8 um2, 178.1 um, junction 356 fF
CPW1 S1 VDD 194f
* p-well 2: 1118.1 um2, 159.8 um, junction 311 fF
CPW2 S2 VDD 170f

* DEEP N-WELLS TO SUBSTRATE
* 1560.0 um2, 190.1 um and 1366.8 um2, 171.8 um; a supply capacitance, part of which Magic also extracts
CDN1 VDD VSS 174f
CDN2 VDD VSS 156f
.ends wells
