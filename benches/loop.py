import os
from pathlib import Path

from spilda import bench
from spilda.loop import break_net, phase_margin, tian
from spilda.netlist import add_to_subcircuit
from spilda.waves import read_table

# LOOPS
# Each loop is cut at the listed pins (0 is a device's first pin) inside the subcircuit at that path. The
# followers are cut at the core's sink-gate ports (pins 12 and 13 of XCORE in the channel's top level),
# which stay schematic when the core is extracted and its devices are renumbered.
# The input loop is cut at the gate of its integrator's input device. Cut at the follower's gate, the opened
# circuit still held a positive loop (IIN, the integrator, DRIVE and back through XCFWD), whose poles went
# into the right half plane at tt: a phase lead of 180 deg near 124 Hz, read as a margin of -57 deg. Cut
# at VIN or IIN it showed the same. At XMIN's gate every loop left in the opened circuit is negative.
TOP = Path("cells/spilda.spice")
LOOPS = {
    "follower_bp": ("spilda", "xdut", "IB1", [("XCORE", 12)]),
    "follower_lp": ("spilda", "xdut", "IB2", [("XCORE", 13)]),
    "input": ("log_in", "xdut.xlog", "IIN", [("XMIN", 1)]),
}

ANALYSES = """alter iin ac = 0
ac dec 200 10 100meg
set wr_singlescale
set wr_vecnames
wrdata loop_{name}.txt v({cut}) i(v.{path}.vtian)
"""


def probed(text, subckt, net, pins, run):
    """The netlist with `net` cut at the given pins and Tian's probes in the gap."""
    text = break_net(text, net, pins, f"{net}_tian")
    probes = (f"Vtian {net} {net}_tian dc 0 ac {1 if run == 1 else 0}\n"
              f"Itian 0 {net} dc 0 ac {0 if run == 1 else 1}\n")
    return add_to_subcircuit(text, subckt, probes)


folder = bench.run_folder()
vdd, temp = bench.corner()
texts = {"cells": Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "top": TOP.read_text()}
fixture = Path("benches/channel.spice").read_text()
if f".include {TOP}" not in fixture:
    raise RuntimeError(f"benches/channel.spice does not include {TOP}")

# uncut copies, of which each run replaces the one it cuts
plain = {"cells": folder / "cells.spice", "top": folder / "spilda.spice"}
for part, text in texts.items():
    plain[part].write_text(text)

margins = {}
for loop, (subckt, path, net, pins) in LOOPS.items():
    part = "top" if subckt == "spilda" else "cells"
    runs = []
    for run in (1, 2):
        name = f"{loop}_{run}"
        copies = dict(plain)
        copies[part] = folder / f"{part}_{name}.spice"
        copies[part].write_text(probed(texts[part], subckt, net, pins, run))
        channel = folder / f"channel_{name}.spice"
        channel.write_text(fixture.replace(f".include {TOP}", f".include {copies['top']}")
                           .replace(".include benches/", f".include {Path.cwd() / 'benches'}/"))
        # v(x) is read on the cut side, which is the probe's node less its AC value
        bench.simulate_channel(folder, name, f"Spilda loop gain of {loop}, run {run}", copies["cells"],
                               ANALYSES.format(name=name, cut=f"{path}.{net.lower()}_tian", path=path),
                               vdd, temp, channel=channel)
        table = read_table(folder / f"loop_{name}.txt")
        runs.append((table["frequency"].real, table[f"v({path}.{net.lower()}_tian)"],
                     table[f"i(v.{path}.vtian)"]))
    (freq, y1, i1), (_, y2, i2) = runs
    # x = y + the voltage probe's AC value
    gain = tian(y1 + 1, i1, y2, i2)
    margins[loop] = phase_margin(freq, gain)["pm_deg"]
    bench.emit(f"pm_{loop}_deg", margins[loop])

bench.emit("pm_deg", min(margins.values()))
