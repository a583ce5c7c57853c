import math
import os
import subprocess
from pathlib import Path

from spilda.oppoint import (OperatingPointError, check_input_bias, check_operating_point, check_ptat,
                            check_rails, read_branch_currents, read_operating_point)

PTAT_RESISTOR_NODE = "xdut.vr"   # top of the PTAT resistor, I_P flows into it
PROBE_SOURCE = "v.xh.vprobe"            # the fixture's copy of the PTAT resistor
PROBE_VOLTS = 0.05
RETURN_SOURCE = "v.xh.vreturn"          # the signal source's DC return
SOURCE_NODES = ("xdut.s1", "xdut.s2")
SOURCE_RANGE = (0.02, 0.25)             # volts; outside it a follower has lost its reference


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise RuntimeError("SIGNOFF_DIR does not name the run's folder")
    return Path(folder)


def corner():
    """Supply and temperature of the run, as the sign-off tool sets them.

    The PTAT resistor takes its coefficient from the parameter temp_c, so a run whose temp_c differs
    from the simulator's temperature fails here.
    """
    try:
        vdd, temp, temp_c = (float(os.environ[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_TEMP_C"))
    except (KeyError, ValueError) as error:
        raise RuntimeError(f"the corner is not set: {error}") from None
    if abs(temp_c - temp) > 1e-6:
        raise RuntimeError(f"the corner sets temp_c = {temp_c:g} but the simulator runs at {temp:g} C")
    return vdd, temp


def emit(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}")
    print(f"{name} = {value:.6g}")


def ptat_current(voltage, probe_current):
    """I_P from the voltage across the PTAT resistor and the current of its copy at PROBE_VOLTS."""
    if probe_current == 0:
        raise ValueError("the resistor probe carries no current")
    resistance = PROBE_VOLTS / abs(probe_current)
    return voltage / resistance, resistance


def operating_point(path, vdd, temp_c):
    """Read an operating point written by `print all`, check it, and return it with I_O.

    Fails on a dead or runaway PTAT, on any node outside the rails and on a latched
    integrator. I_O is I_P, because the bias block copies I_P 1:1.
    """
    voltages = read_operating_point(path)
    currents = read_branch_currents(path)
    for name, table in ((PTAT_RESISTOR_NODE, voltages), (PROBE_SOURCE, currents)):
        if name not in table:
            raise KeyError(f"{path} has no {name}")
    current, resistance = ptat_current(voltages[PTAT_RESISTOR_NODE], currents[PROBE_SOURCE])
    check_operating_point(voltages, vdd, current, resistance, temp_c)
    check_followers(voltages)
    return {"voltages": voltages, "currents": currents, "i_o": current}


def check_followers(voltages):
    """Fail where a source node sits outside SOURCE_RANGE, as it does when an integrator has latched."""
    low, high = SOURCE_RANGE
    for node in SOURCE_NODES:
        if node not in voltages:
            raise KeyError(f"the operating point has no {node}")
        if not low <= voltages[node] <= high:
            raise OperatingPointError(f"{node} is at {voltages[node]:.4g} V, outside {low} V to {high} V")


def input_bias_error_pct(point):
    """DC that the signal source takes from the input node, as a share of I_O; fails above 1 %."""
    if RETURN_SOURCE not in point["currents"]:
        raise KeyError(f"the operating point has no {RETURN_SOURCE}")
    source = point["currents"][RETURN_SOURCE]
    check_input_bias(source, point["i_o"])
    return 100 * abs(source) / point["i_o"]


# nodes that a transient bench writes, so that its last point can be checked like an operating point
WATCHED = ("v(iin)", "v(xdut.vin)", "v(xdut.vbp)", "v(xdut.vlp)", "v(xdut.vref)", "v(xdut.vcn)",
           "v(xdut.vcp)", "v(xdut.ib1)", "v(xdut.ib2)", f"v({PTAT_RESISTOR_NODE})",
           *(f"v({node})" for node in SOURCE_NODES))


def transient_end(table, vdd, temp_c):
    """Check the last point of a transient as an operating point is checked, and return I_O there."""
    missing = [name for name in WATCHED + (f"i({PROBE_SOURCE})",) if name not in table]
    if missing:
        raise KeyError(f"the transient lacks {', '.join(missing)}")
    current, resistance = ptat_current(table[f"v({PTAT_RESISTOR_NODE})"][-1],
                                       table[f"i({PROBE_SOURCE})"][-1])
    check_ptat(current, resistance, temp_c)
    last = {name: table[name][-1] for name in WATCHED}
    check_rails(last, vdd)
    check_followers({node: last[f"v({node})"] for node in SOURCE_NODES})
    return current


# the channel at its operating point, with the source returned to the input node's voltage; the
# caller adds its analyses and the closing lines
CHANNEL_DECK = """{title}
.include {header}
.include {netlist}
.include {channel}

Vdd VDD 0 {{vdd}}
Ven ENABLE 0 0
Vpad PAD 0 0.9
Iin 0 SIGNAL dc 0 ac 1 sin(0 1n 1k)
Vsignal SIGNAL IIN 0

.control
op
let input_node = v(iin)
alter v.xh.vreturn dc = $&input_node
op
print all > op_{name}.txt
"""


def run_deck(folder, name, deck):
    """Write `deck` as NAME.sp in `folder`, run ngspice there and keep its output in NAME.log.

    Raises RuntimeError when ngspice exits with an error or reports one.
    """
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or "Error" in log:
        raise RuntimeError(f"ngspice failed in {name}; see {folder / name}.log")


def simulate_channel(folder, name, title, netlist, analyses, vdd, temp_c, channel="benches/channel.spice"):
    """Write and run a deck of the channel in `folder`, check its operating point and return it.

    The header is the sign-off tool's ($SIGNOFF_HEADER). `channel` is the fixture that instantiates the
    channel. Raises RuntimeError when ngspice fails.
    """
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise RuntimeError("SIGNOFF_HEADER is not set")
    deck = CHANNEL_DECK.format(title=title, header=header, netlist=netlist, channel=channel, name=name)
    run_deck(folder, name, deck + analyses + ".endc\n.end\n")
    point = operating_point(folder / f"op_{name}.txt", vdd, temp_c)
    input_bias_error_pct(point)
    return point
