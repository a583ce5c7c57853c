import json
import math
import os
from pathlib import Path

import numpy as np

from spilda import ac, bench
from spilda.model import (gate_share, hp_mirror_gain, input_capacitance, integrator_parameters, model_card,
                          node_admittance, output_early, pole_frequency, relative_slope, slope_factor)
from spilda.oppoint import read_branch_currents, thermal_voltage
from spilda.waves import read_figures, read_table

STEP = 1e-3                              # volts, the replicas' gate offset either way
DRAIN_STEP = 0.05                        # volts, the E+ replica's drain offset either way
ADMITTANCE = "ac lin 17 600 1400"        # the nodes' admittance is taken at the channel's f0
NODES = ("vbp", "vlp", "vref")           # injected in turn
FOLLOWERS = ("s1", "s2")
GATE_STEP = 0.02                         # volts, either side of the state for the gate's voltage coefficient

CHANNEL = f"""ac dec 40 10 1meg
set wr_singlescale
set wr_vecnames
wrdata ac.txt i(v.xh.vbp) i(v.xh.vlp) i(v.xh.vhp) i(elog) v(xdut.vin) v(xdut.vbp) v(xdut.vlp) v(xdut.vref)
alter iin ac = 0
""" + "".join(f"""alter ic{k} ac = 1
{ADMITTANCE}
wrdata node{k}.txt {' '.join(f'v(xdut.{name})' for name in NODES + FOLLOWERS)}
alter ic{k} ac = 0
""" for k in (1, 2, 3))

# PTAT, bias and output expanders with every port that leaves them held at the channel's voltage; the
# second expander copy has its outputs 0.1 V higher, for their conductance
BLOCKS = """Spilda model, PTAT, bias and output blocks
.include {header}
.include {netlist}

Vdd VDD 0 {{vdd}}
XPTAT VDD 0 IP VR ptat
XRES VR 0 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ptat_resistor
* the default trim code, 18, through 1 kOhm as the fuses drive it
Vtrim_high THIGH 0 {{vdd}}
Rtrim0 TRIM0 0 1k
Rtrim1 TRIM1 THIGH 1k
Rtrim2 TRIM2 0 1k
Rtrim3 TRIM3 0 1k
Rtrim4 TRIM4 THIGH 1k
Vip IP IPB 0
XBIAS VDD 0 IPB VCN VCP IB1 IB2 VREF ILOG ITM VBP IFOL VLP bias
Vib1 IB1 0 {ib1}
Vib2 IB2 0 {ib2}
Vref VREF 0 {vref}
Vlog ILOG 0 {iin}
Vtm ITM 0 {itm}
Vdamp VBP 0 {vbp}
Vfol IFOL 0 {ifol}
Vleak VLP 0 {vlp}

XOUT VDD 0 VIN VBP VLP VREF OBP OLP OHP VCN exp_out
Vin VIN 0 {vin}
Vbp OBP 0 {obp}
Vlp OLP 0 {olp}
Vhp OHP 0 {ohp}
XHIGH VDD 0 VIN VBP VLP VREF HBP HLP HHP VCN exp_out
Vbph HBP 0 {hbp}
Vlph HLP 0 {hlp}
Vhph HHP 0 {hhp}

* NODE 1'S CAPACITORS
* one native gate array and one MIM array as cells/core.spice draws them, on sources at the state's voltage
* and 20 mV either side
XGATE VSS_G GATE VSS_G VSS_G sky130_fd_pr__nfet_03v3_nvt w=26 l=0.9 ad=7.54 as=7.54 pd=26.58 ps=26.58 m=270
Vsg VSS_G 0 0
Vgate GATE 0 {vbp} ac 1
XMIM MIM 0 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Vmim MIM 0 {vbp} ac 1

{nodesets}
.control
op
print all > op_blocks.txt
ac lin 1 1k 1k
let c_gate = -imag(i(vgate))/(2*pi*1e3)
let c_mim = -imag(i(vmim))/(2*pi*1e3)
echo "c_gate = $&c_gate" > capacitors.txt
echo "c_mim = $&c_mim" >> capacitors.txt
alter vgate dc = {vbp_up}
ac lin 1 1k 1k
let c_gate_up = -imag(i(vgate))/(2*pi*1e3)
echo "c_gate_up = $&c_gate_up" >> capacitors.txt
alter vgate dc = {vbp_down}
ac lin 1 1k 1k
let c_gate_down = -imag(i(vgate))/(2*pi*1e3)
echo "c_gate_down = $&c_gate_down" >> capacitors.txt
.endc
.end
"""

MODEL = """Spilda model, AC response
.include {header}
.include {model}

Iin 0 IIN dc 0 ac 1
N1 IIN OBP OLP OHP 0 channel
Vbp OBP 0 {obp}
Vlp OLP 0 {olp}
Vhp OHP 0 {ohp}

.control
ac dec 40 10 1meg
set wr_singlescale
set wr_vecnames
wrdata model_ac.txt i(vbp) i(vlp) i(vhp)
.endc
.end
"""


def current(currents, source, sign=-1):
    """Current that a source gives the circuit (sign -1) or takes from it (sign 1), which must be positive.

    A replica's drain copy and a port held at a sink give current; a port held at a pfet copy takes it.
    """
    if source not in currents:
        raise KeyError(f"the operating point has no {source}")
    value = sign * currents[source]
    if not value > 0:
        raise ValueError(f"{source} carries {currents[source]:.4g} A")
    return value


def replica_slope(currents, replica):
    """n of a replica at its bias, from its twins STEP above and below."""
    middle, up, down = (current(currents, f"{replica}{twin}") for twin in ("", "u", "d"))
    return slope_factor(middle, up, down, STEP, u_t)


folder = bench.run_folder()
vdd, temp = bench.corner()
u_t = thermal_voltage(temp)
header = os.environ.get("SIGNOFF_HEADER")
netlist = os.environ.get("SIGNOFF_NETLIST")
if not header or not netlist:
    raise RuntimeError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

# CHANNEL
point = bench.simulate_channel(folder, "channel", "Spilda model, the channel and its probes", netlist,
                               CHANNEL, vdd, temp, channel="benches/model_channel.spice")
voltages, currents = point["voltages"], point["currents"]
table = read_table(folder / "ac.txt")
freq = table["frequency"].real
channel = ac.bandpass(freq, -table["i(v.xh.vbp)"])
channel_f0 = channel["f0_hz"]

# BLOCKS
ports = {"ib1": "xdut.ib1", "ib2": "xdut.ib2", "vref": "xdut.vref", "iin": "iin", "itm": "xdut.itm",
         "vbp": "xdut.vbp", "ifol": "xdut.ifol", "vlp": "xdut.vlp", "vin": "xdut.vin",
         "obp": "obp", "olp": "olp", "ohp": "ohp"}
held = {key: voltages[node] for key, node in ports.items()}
held.update({f"h{name}": held[f"o{name}"] + 0.1 for name in ("bp", "lp", "hp")})
held.update(vbp_up=held["vbp"] + GATE_STEP, vbp_down=held["vbp"] - GATE_STEP)
nodesets = "\n".join(f".nodeset v({node[5:]})={value:.6g}" for node, value in voltages.items()
                     if node.startswith(("xdut.xptat.", "xdut.xbias.")))
bench.run_deck(folder, "blocks", BLOCKS.format(header=header, netlist=netlist, nodesets=nodesets, **held))
blocks = read_branch_currents(folder / "op_blocks.txt")

# the bias block's pfet copies source current into their held ports, and its nfet sinks take it
i_p = current(blocks, "vip", 1)
if abs(i_p / point["i_o"] - 1) > 0.01:
    raise RuntimeError(f"the PTAT block gives {i_p:.4g} A against {point['i_o']:.4g} A in the channel")
i_o = current(blocks, "vib1", 1) / 4
parameters = {
    "io": i_o,
    "input_dc": current(blocks, "vlog", 1) / i_o,
    "reference": current(blocks, "vref", 1) / i_o,
    "damping": current(blocks, "vdamp") / i_o,
    "leak": current(blocks, "vleak") / i_o,
}

# DEVICES
# n of an E unit, the log device and an expander at their bias, and the E unit's Early effect, from the
# replicas' small steps
n_e = replica_slope(currents, "ee3")
n_log = replica_slope(currents, "elog")
n_out = replica_slope(currents, "eout")
ve = n_e * u_t
early_e = relative_slope(*(current(currents, f"ee4{twin}") for twin in ("", "h", "l")), DRAIN_STEP)

# NODES
# The admittance of VBP, VLP and VREF at the channel's f0 gives each E cell's gain at the real bias. The
# input cell's gain comes from the states' response to the input at 10 Hz, and each E+ mirror's DC
# current beyond the gains of its cells from its node's balance. The capacitances are the imaginary parts:
# VREF's gates load it towards the source nodes, and the E cells' gates join the states. Each E+ mirror's
# lag shows in the admittance from the node that drives it, and lowers the admittance of its own node by
# the lag times its E+ gain, which is added back to give C.
omega = 2 * math.pi * channel_f0
y, follow = node_admittance([read_table(folder / f"node{k}.txt") for k in (1, 2, 3)],
                            [f"v(xdut.{name})" for name in NODES], [f"v(xdut.{name})" for name in FOLLOWERS],
                            channel_f0)
response = {key: table[f"v(xdut.{name})"][0] / table["v(xdut.vin)"][0]
            for key, name in (("v1", "vbp"), ("v2", "vlp"), ("vr", "vref"))}
response["omega"] = 2 * math.pi * freq[0]
parameters.update(integrator_parameters(y, follow, omega, ve, i_o, parameters["damping"], parameters["leak"],
                                        early_e, response))

# gate share and the gate's voltage coefficient, from one node's arrays
capacitors = read_figures(folder / "capacitors.txt", names=["c_gate", "c_mim", "c_gate_up", "c_gate_down"])
share, slope = gate_share(*capacitors.values(), GATE_STEP)

# OUTPUTS
# HP's source mirror gain from the HP output's DC part; the expanders' conductance from the raised copy
outputs = {name: current(currents, f"v.xh.v{name}") for name in ("bp", "lp", "hp")}
mirror_hp = hp_mirror_gain(parameters["input_dc"] * i_o, parameters["reference"] * i_o, outputs["hp"],
                           outputs["lp"], outputs["bp"])
early = np.mean([output_early(current(blocks, f"v{name}"), current(blocks, f"v{name}h"), 0.1)
                 for name in ("bp", "lp")])
gate = {name: voltages[f"xdut.{name}"] - voltages["xdut.vref"] for name in ("vin", "vbp", "vlp")}

# INPUT NODE
# the log device's current follows the input through the input loop; its pole gives the input capacitance
c_in = input_capacitance(pole_frequency(freq, table["i(elog)"]), parameters["input_dc"] * i_o, n_log, u_t)

parameters.update(n=n_e, early_e=early_e, n_log=n_log, n_out=n_out, vg0=gate["vin"], dv1=gate["vbp"],
                  dv2=gate["vlp"], gate_share=share, gate_slope=slope, cin=c_in, mirror_hp=mirror_hp,
                  early=early, vin_dc=voltages["iin"],
                  vout_dc=np.mean([voltages[name] for name in ("obp", "olp", "ohp")]))
(folder / "channel_model.spice").write_text(model_card("channel", parameters))

# MODEL
# the same AC sweep, with each output held at the channel's output voltage
bench.run_deck(folder, "model", MODEL.format(header=header, model=folder / "channel_model.spice", **held))
sweep = read_table(folder / "model_ac.txt")
if len(sweep["frequency"]) != len(freq) or not np.allclose(sweep["frequency"].real, freq):
    raise RuntimeError("the model's sweep and the channel's differ in frequency")
model = ac.bandpass(freq, -sweep["i(vbp)"])

for name in ("n", "early_e", "n_log", "n_out", "tracking1", "tracking2", "gain_in", "gain_r1", "gain_21", "gain_12",
             "gain_r2", "offset1", "offset2", "gate_share", "mirror_hp"):
    bench.emit(name, parameters[name])
bench.emit("io_na", i_o * 1e9)
for name in ("c1", "c2", "c12", "c_ref", "c_ref1", "c_ref2", "cin"):
    bench.emit(f"{name}_pf", parameters[name] * 1e12)
bench.emit("lag1_us", parameters["lag1"] * 1e6)
bench.emit("lag2_us", parameters["lag2"] * 1e6)
bench.emit("channel_f0_hz", channel["f0_hz"])
bench.emit("model_f0_hz", model["f0_hz"])
bench.emit("channel_q", channel["q"])
bench.emit("model_q", model["q"])
bench.emit("f0_error_pct", 100 * abs(model["f0_hz"] / channel["f0_hz"] - 1))

# where the two part: HP a decade either side of f0
for name, run, outputs_of, band in (("model", sweep, "i(v{})", model),
                                    ("channel", table, "i(v.xh.v{})", channel)):
    shape = ac.filter_checks(freq, *(-run[outputs_of.format(output)] for output in ("lp", "bp", "hp")),
                             band["f0_hz"], band["q"])
    bench.emit(f"{name}_hp_low_db", shape["hp_low_db"])
    bench.emit(f"{name}_hp_high_db", shape["hp_high_db"])

# for the modulation-index sweep
summary = {"temp": temp, "ip": i_p, "model_f0_hz": model["f0_hz"], "channel_f0_hz": channel["f0_hz"],
           "outputs": {name: held[f"o{name}"] for name in ("bp", "lp", "hp")}}
(folder / "model.json").write_text(json.dumps(summary, indent=1))
