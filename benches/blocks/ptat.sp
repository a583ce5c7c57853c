PTAT reference block bench

.param tramp = 100u

* DUT
* the resistor returns through vrb, which reads the current in the PTAT's own resistor
vdd VDD 0 pwl(0 0 {tramp} {vdd})
xdut VDD 0 ip vr ptat
xres vr rb 0 t0 t1 t2 t3 t4 ptat_resistor tcorner={temp_c}
vrb rb 0 0
vip ip nb 0

* TRIM CODE
* through 1 kOhm, as the fuses drive the pins
.param trim_code = 18
vt0 c0 0 {vdd*(trim_code - 2*floor(trim_code/2))}
vt1 c1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vt2 c2 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vt3 c3 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
vt4 c4 0 {vdd*(floor(trim_code/16) - 2*floor(trim_code/32))}
rt0 c0 t0 1k
rt1 c1 t1 1k
rt2 c2 t2 1k
rt3 c3 t3 1k
rt4 c4 t4 1k

* NB load
* The NB unit (W=4 L=25) is split into two L=12.5 halves, because the kit's models stop at L=20.
xnbt nb nb nbm 0 sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbb nbm nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMPLIANCE COPY
* It has its own supply, and its output is held at 0.3 V until 3 ms, then ramped to 1.0 V by 3.5 ms.
vddc VDDC 0 pwl(0 0 {tramp} {vdd})
xcopy VDDC 0 ipc vrc ptat
xresc vrc 0 0 t0 t1 t2 t3 t4 ptat_resistor tcorner={temp_c}
vipc ipc 0 pwl(0 0 {tramp} 0.3 3m 0.3 3.5m 1.0)

* TEMPERATURE PROBE
btemp tk 0 v=temper

* RESISTOR COEFFICIENT
* The PTAT's own resistor in place against a copy held at 25 C, with the same code and the same voltage
* across it. The expected ratio takes the simulator's temperature, so a resistor that loses its
* coefficient, or a temp_c that disagrees with the temperature, fails.
er25 r25 0 vr rb 1
vr25 r25 r25s 0
xr25 r25s 0 0 t0 t1 t2 t3 t4 ptat_resistor tcorner=25
brs rs 0 v={sw_sky130_fd_pr__res_xhigh_po_rs}

* PAIR UNIT REPLICA
* It has its own source, and its DC sweep runs while the supply ramp still sits at 0 V.
vrep rep 0 0
xrept rep rep repm 0 sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrepb repm rep 0 0 sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
save v(tk) v(rs) v(vr) i(vrb) i(vr25) v(VDD) i(vip) i(vdd) i(vipc) i(vrep) v(rep) v(ip)
save v(xdut.gn) v(xdut.gp) v(xdut.kick)
save @m.xdut.xkick.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsense.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xm2b1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm2l.msky130_fd_pr__nfet_01v8_lvt[id]

* START-UP FROM THE SUPPLY RAMP
tran 1u 5m
let last = length(time) - 1
let ut = 1.380649e-23*(273.15 + v(tk)[0])/1.602176634e-19
let ip_end = i(vip)[last]
let idd_end = -i(vdd)[last]
let vdd_end = v(VDD)[last]
let vgn = v(xdut.gn)[last]
let vgp = v(xdut.gp)[last]
let vsrc = v(vr)[last]
let vkick = v(xdut.kick)[last]
let vip = v(ip)[last]
let ikick = @m.xdut.xkick.msky130_fd_pr__nfet_01v8[id][last]
let isense = @m.xdut.xsense.msky130_fd_pr__nfet_01v8[id][last]
let iunit = @m.xdut.xm2b1.msky130_fd_pr__nfet_01v8[id][last]
let ipath = @m.xdut.xm2l.msky130_fd_pr__nfet_01v8_lvt[id][last]
let before = time le 2.9m
let ipc_low = -i(vipc)[mean(before)*length(before) - 1]
let ipc_high = -i(vipc)[last]

* The start-up time runs from the start of the ramp until I_P stays within 1 % of its final value.
* A dead loop or a false operating point reads as 1000 ms.
let outside = abs(i(vip)/ip_end - 1) gt 0.01
let t_last = vecmax(outside*time)
let vr_ratio = vsrc/(ut*ln(8))
let vr_ut = vsrc/ut
let low = -0.3
let high = vdd_end + 0.3
if (vr_ratio < 0.7) or (vr_ratio > 1.3)
  let t_last = 1
end
if (vgn < low) or (vgn > high) or (vgp < low) or (vgp > high) or (vkick < low) or (vkick > high)
  let t_last = 1
end

let ip_na = ip_end*1e9
let t_start_ms = t_last*1e3
let idd_ptat_na = idd_end*1e9
let idd_ratio = idd_end/ip_end
let vr_mv = vsrc*1e3
let vgs_m1_mv = vgn*1e3
let vgs_m2_mv = (vgn - vsrc)*1e3
let vip_mv = vip*1e3
let compliance_pct = 100*(ipc_high/ipc_low - 1)
let leak_pct = 100*abs(ikick)/ip_end
let standing_pct = 100*abs(isense)/ip_end
let path_pct = 100*ipath/ip_end

* FIGURES
echo "ip_na = $&ip_na"
echo "t_start_ms = $&t_start_ms"
echo "idd_ptat_na = $&idd_ptat_na"
echo "idd_ratio = $&idd_ratio"
echo "vr_mv = $&vr_mv"
echo "vr_ratio = $&vr_ratio"
echo "vr_ut = $&vr_ut"
echo "vgs_m1_mv = $&vgs_m1_mv"
echo "vgs_m2_mv = $&vgs_m2_mv"
echo "vip_mv = $&vip_mv"
echo "compliance_pct = $&compliance_pct"
echo "leak_pct = $&leak_pct"
echo "standing_pct = $&standing_pct"
echo "path_pct = $&path_pct"

* R(temp_c)/R(25 C) against the kit's own coefficient at the simulator's temperature
let dt = v(tk)[0] - 25
let tc1 = -1.47e-3 - 5e-7*v(rs)[0]
let r_ratio = i(vr25)[last]/i(vrb)[last]
let r_ratio_kit = 1 + tc1*dt + 2.7e-6*dt*dt
let r_coefficient_error_pct = 100*abs(r_ratio/r_ratio_kit - 1)
echo "r_ratio = $&r_ratio"
echo "r_ratio_kit = $&r_ratio_kit"
echo "r_coefficient_error_pct = $&r_coefficient_error_pct"

* I_P*R(25 C)/U_T, flat over temperature when the coefficient path cancels the resistor's coefficient
let r25 = abs(vsrc/i(vr25)[last])
let ip_r25_ut = ip_end*r25/ut
echo "ip_r25_ut = $&ip_r25_ut"
set ip_value = $&ip_end
set unit_value = $&iunit
set ut_value = $&ut

* SPECIFIC CURRENT
* I_spec is taken where the replica's gm/I_D has fallen to half its weak-inversion value (IC = 2).
dc vrep 0.05 1.2 0.001
let irep = abs(i(vrep))
let gnorm = $ut_value*deriv(ln(irep))
let weak = (v(rep) ge 0.1) and (v(rep) le 0.3)
let gmax = vecmax(gnorm*weak)
let strong = (gnorm/gmax ge 0.5) and (v(rep) ge 0.1)
let ispec = vecmax(irep*strong)/2
let ic_m1 = $ip_value/ispec
let ic_m2 = $unit_value/ispec
echo "ic_m1 = $&ic_m1"
echo "ic_m2 = $&ic_m2"
.endc

.end
