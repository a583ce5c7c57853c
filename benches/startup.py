import numpy as np

from spilda import bench
from spilda.waves import read_table

SUPPLY = "v(vdd)"
STATES = ("v(xdut.vbp)", "v(xdut.vlp)")
OUTPUTS = ("i(v.xh.vbp)", "i(v.xh.vlp)", "i(v.xh.vhp)")   # harness sources; a sink reads negative
STATE_TOLERANCE = 0.005     # volts
PTAT_TOLERANCE = 0.1        # share of the final voltage
SUPPLY_TOLERANCE = 1e-3     # share of the final supply


def last_outside(time, outside, what):
    """The last time at which `outside` holds, or None; fails if that is near the end of the run."""
    if not outside.any():
        return None
    last = time[outside].max()
    if last > 0.9 * time[-1]:
        raise RuntimeError(f"{what} has not settled by {time[-1] * 1e3:.1f} ms")
    return last


def ramp_end(time, supply):
    """The time from which the supply stays within SUPPLY_TOLERANCE of its final value."""
    final = supply[-1]
    if not final > 0:
        raise RuntimeError(f"the supply ends at {final:g} V")
    outside = np.flatnonzero(abs(supply - final) > SUPPLY_TOLERANCE * final)
    if len(outside) == 0:
        raise RuntimeError("the supply has no ramp")
    if time[outside[-1]] > 0.5 * time[-1]:
        raise RuntimeError(f"the supply has not settled by {time[-1] * 1e3 / 2:.1f} ms")
    return time[outside[-1] + 1]


def ptat_start(time, voltage):
    """Start-up time of the PTAT, the last time its resistor's voltage lies outside PTAT_TOLERANCE of its end."""
    last = last_outside(time, abs(voltage - voltage[-1]) > PTAT_TOLERANCE * abs(voltage[-1]), "the PTAT")
    return 0.0 if last is None else last


def states_settling(time, states, start):
    """Time after `start` at which the last of `states` comes within STATE_TOLERANCE of its end."""
    outside = np.zeros(len(time), dtype=bool)
    for wave in states:
        outside |= abs(wave - wave[-1]) > STATE_TOLERANCE
    last = last_outside(time, outside & (time >= start), "the states")
    return 0.0 if last is None else last - start


def peak_sink(time, currents, start):
    """The largest current that any output sinks from `start` on."""
    after = time >= start
    return max((-current[after]).max() for current in currents)


def figures(table):
    """t_start_ms from time 0, and t_states_ms and peak_output_na from the end of the supply ramp."""
    missing = [name for name in (SUPPLY, f"v({bench.PTAT_RESISTOR_NODE})", *STATES, *OUTPUTS) if name not in table]
    if missing:
        raise KeyError(f"the transient lacks {', '.join(missing)}")
    time = table["time"]
    start = ramp_end(time, table[SUPPLY])
    return {"t_start_ms": ptat_start(time, table[f"v({bench.PTAT_RESISTOR_NODE})"]) * 1e3,
            "t_states_ms": states_settling(time, [table[name] for name in STATES], start) * 1e3,
            "peak_output_na": peak_sink(time, [table[name] for name in OUTPUTS], start) * 1e9}


def main():
    folder = bench.run_folder()
    vdd, temp = bench.corner()
    table = read_table(folder / "startup.txt")
    bench.transient_end(table, vdd, temp)
    for name, value in figures(table).items():
        bench.emit(name, value)


if __name__ == "__main__":
    main()
