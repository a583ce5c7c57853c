import math
import sys

import numpy as np

from spilda import bench
from spilda.oppoint import thermal_voltage
from spilda.waves import read_figures, read_table

folder = bench.run_folder()
vdd, temp = bench.corner()
u_t = thermal_voltage(temp)
point = bench.operating_point(folder / "op.txt", vdd, temp)
low = bench.operating_point(folder / "op_low.txt", vdd, temp)
high = bench.operating_point(folder / "op_high.txt", vdd, temp)


def current(run, source):
    """Drain current of the replica fed by this copy source, or the LP output's sink current."""
    value = -run["currents"][source]
    if not value > 0:
        raise ValueError(f"{source} carries {value:.4g} A")
    return value


# LOOP EXPONENT
# lp_dc_gain is the LP output's change over the log device's change (ideal 1).
# exponent is d ln(I_E1)/d ln(I_log), the input E cell against the log device that drives its gate, and
# exponent_lp is d ln(I_E3)/d ln(I_LP), the E cell that reads the LP state against the LP expander. Each is
# a ratio of slope factors (ideal 1), and the loop keeps I_LP^exponent_lp linear in I_in^exponent at DC.
steps = {source: [current(run, source) for run in (low, high)]
         for source in ("edlog", "edi1", "edi3", "v.xh.vlp")}


def log_slope(numerator, denominator):
    first, second = steps[numerator], steps[denominator]
    return math.log(first[1] / first[0]) / math.log(second[1] / second[0])


i_in, i_lp = steps["edlog"], steps["v.xh.vlp"]
if not 0.03 < (i_in[1] - i_in[0]) / point["i_o"] < 0.05:
    sys.exit("the input step of 4 % of I_O did not reach the log device")
bench.emit("lp_dc_gain", (i_lp[1] - i_lp[0]) / (i_in[1] - i_in[0]))
bench.emit("exponent", log_slope("edi1", "edlog"))
bench.emit("exponent_lp", log_slope("edi3", "v.xh.vlp"))

# NODE VOLTAGES
# the source nodes are the follower sinks' drains, which saturate above about 4 U_T
voltages = point["voltages"]
for name, node in (("vs1_mv", "xdut.s1"), ("vs2_mv", "xdut.s2"),
                   ("vbp_mv", "xdut.vbp"), ("vlp_mv", "xdut.vlp")):
    bench.emit(name, 1e3 * voltages[node])
bench.emit("sink_vds_ut", min(voltages["xdut.s1"], voltages["xdut.s2"]) / u_t)


# INVERSION COEFFICIENTS
def specific_current(voltage, drain_current):
    """I_spec of a diode-connected unit, half its current where gm/I_D has halved (IC = 2)."""
    grid = np.arange(0.05, voltage[-1], 0.005)
    log_current = np.interp(grid, voltage, np.log(drain_current))
    slope = u_t * np.gradient(log_current, grid)
    weak = (grid >= 0.1) & (grid <= 0.3)
    half = slope[weak].max() / 2
    beyond = np.nonzero((grid > 0.3) & (slope < half))[0]
    if len(beyond) == 0:
        raise ValueError("the unit's gm/I_D never halves in the ramp")
    k = beyond[0]
    fraction = (slope[k - 1] - half) / (slope[k - 1] - slope[k])
    return math.exp(log_current[k - 1] + fraction * (log_current[k] - log_current[k - 1])) / 2


units = read_table(folder / "units.txt")
ramp = units["v(tu)"]
spec_tu = specific_current(ramp, -units["i(vtu)"])
spec_te = specific_current(ramp, -units["i(ete)"])

# TU: log device, reference diode and LP expander (the LP output's current); E: the five E cells and the
# two follower references, which are four E units wide
tu = [current(point, source) for source in ("edlog", "edref", "v.xh.vlp")]
te = ([current(point, f"edi{k}") for k in range(1, 6)]
      + [current(point, f"edr{k}") / 4 for k in (1, 2)])
bench.emit("ic_tu_max", max(tu) / spec_tu)
bench.emit("ic_te_max", max(te) / spec_te)

# NODE CAPACITANCE
# MIM plus every gate and wire on each state node, from the admittance at 100 kHz
for name, value in read_figures(folder / "capacitance.txt", names=["c1_pf", "c2_pf"]).items():
    bench.emit(name, value * 1e12)
