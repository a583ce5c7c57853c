import csv

import numpy as np

from spilda import bench, supply
from spilda.waves import read_table

# as benches/supply.sp drives them
STEP_START = 1e-3           # seconds
STEP_VOLTS = 0.05
LOAD_SUPPLY = "v(xh.supply)"
BP_OUTPUT = "i(v.xh.vbp)"   # a sink reads negative

QUIET = 1e-3                # seconds at the end of the run, about one period at f0
TRACKING_VOLTS = 1e-3       # the load supply against VDD
START_SHARE = 1e-3          # the transient's first point against the operating point
PTAT_SHARE = 0.01           # I_P after the step against the operating point
CURVE = "supply_rejection.csv"


def read(path, names):
    table = read_table(path)
    missing = [name for name in names if name not in table]
    if missing:
        raise KeyError(f"{path} lacks {', '.join(missing)}")
    return table


def check_supplies(table, vdd):
    """VDD and the load supply start at vdd, end 50 mV higher and stay together."""
    for name in ("v(vdd)", LOAD_SUPPLY):
        start, end = table[name][0], table[name][-1]
        if abs(start - vdd) > TRACKING_VOLTS or abs(end - vdd - STEP_VOLTS) > TRACKING_VOLTS:
            raise RuntimeError(f"{name} runs from {start:.4g} V to {end:.4g} V, not from {vdd:g} V to "
                               f"{vdd + STEP_VOLTS:g} V")
    apart = np.max(np.abs(table[LOAD_SUPPLY] - table["v(vdd)"]))
    if apart > TRACKING_VOLTS:
        raise RuntimeError(f"the load supply leaves VDD by {apart * 1e3:.3g} mV")


def main():
    folder = bench.run_folder()
    vdd, temp = bench.corner()
    point = bench.operating_point(folder / "op.txt", vdd, temp)
    i_o = point["i_o"]

    # AC
    signal = read(folder / "ac_signal.txt", ["frequency", BP_OUTPUT])
    ripple = read(folder / "ac_supply.txt", ["frequency", BP_OUTPUT, LOAD_SUPPLY])
    freq = signal["frequency"].real
    if len(freq) != len(ripple["frequency"]) or np.any(freq != ripple["frequency"].real):
        raise RuntimeError("the two AC sweeps differ in frequency")
    if np.max(np.abs(ripple[LOAD_SUPPLY] - 1)) > 1e-9:
        raise RuntimeError("the load supply does not carry the supply's AC")
    result = supply.supply_rejection(freq, -ripple[BP_OUTPUT], -signal[BP_OUTPUT], i_o)
    with open(folder / CURVE, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["frequency_hz", "rejection_db"])
        writer.writerows([f"{f:.6g}", f"{level:.4f}"] for f, level in zip(freq, result["curve_db"]))
    bench.emit("f0_hz", result["f0_hz"])
    bench.emit("supply_rejection_db", result["rejection_db"])

    # STEP
    step = read(folder / "step.txt", ["time", "v(vdd)", LOAD_SUPPLY, BP_OUTPUT])
    check_supplies(step, vdd)
    i_end = bench.transient_end(step, vdd + STEP_VOLTS, temp)
    probe = step[f"i({bench.PROBE_SOURCE})"]
    i_start, _ = bench.ptat_current(step[f"v({bench.PTAT_RESISTOR_NODE})"][0], probe[0])
    bp_dc = -point["currents"]["v.xh.vbp"]
    for name, value, expected in (("I_P", i_start, i_o), ("the BP output", -step[BP_OUTPUT][0], bp_dc)):
        if abs(value - expected) > START_SHARE * abs(expected):
            raise RuntimeError(f"{name} starts the transient at {value:.5g} A, not at its operating point, "
                               f"{expected:.5g} A")
    if abs(i_end - i_o) > PTAT_SHARE * i_o:
        raise RuntimeError(f"I_P moves from {i_o:.4g} A to {i_end:.4g} A with the step")
    disturbance = supply.step_disturbance(step["time"], -step[BP_OUTPUT], STEP_START, QUIET)
    bench.emit("supply_step_pct", 100 * disturbance["peak"])
    bench.emit("supply_step_shift_pct", 100 * disturbance["shift"])
    bench.emit("ptat_step_shift_pct", 100 * (i_end - i_o) / i_o)


if __name__ == "__main__":
    main()
