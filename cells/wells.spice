.subckt wells VDD VSS S1 S2

* ISOLATED P-WELLS OF THE E CELLS
* Each node's E cells and follower reference share one p-well, tied to that node's source node, in its own
* deep n-well on VDD. Magic extracts no device for these junctions, so they stand here beside the core and
* reach the extracted core through S1 and S2. They are the kit's pw2dn and ps2dn junction capacitances at
* the operating bias (tt), for the drawn wells' areas and perimeters. The kit's diode models themselves are
* not used, because their 0.9 nohm series resistance moved the channel's operating point to a latched
* follower (S1 at 0.4 mV).
* p-well 1: 2100 um2, 200 um; p-well 2: 1800 um2, 190 um
CPW1 S1 VDD 0.557p
CPW2 S2 VDD 0.483p

* DEEP N-WELLS TO SUBSTRATE
* 3200 um2, 240 um and 2800 um2, 230 um
CDN1 VDD VSS 0.266p
CDN2 VDD VSS 0.245p
.ends wells
