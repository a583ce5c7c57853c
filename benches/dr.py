import math
import os
import sys
from pathlib import Path

from spilda import ac, bench
from spilda.noise import dynamic_range_db, integrated_rms, output_noise, with_thermal_noise
from spilda.search import bisect
from spilda.spectrum import harmonics
from spilda.waves import read_table

# BP response and .noise at the operating point
NOISE = """ac dec 40 10 100k
set wr_singlescale
set wr_vecnames
wrdata ac.txt i(v.xh.vbp)
option sparse
noise v(xh.lbp) iin dec 40 10 100k
setplot previous
wrdata noise.txt inoise_spectrum
"""

# one tone at the BP peak, 24 periods
TONE = """alter @iin[sin] = [ 0 {amplitude} {tone} ]
tran {step} {stop} 0 {step}
set wr_singlescale
set wr_vecnames
wrdata {part}.txt i(v.xh.vbp)
"""


def simulate(part, analyses, cells=None):
    return bench.simulate_channel(folder, part, f"Spilda dynamic range, {part}", cells or netlist, analyses,
                                  vdd, temp)


folder = bench.run_folder()
vdd, temp = bench.corner()
netlist = os.environ["SIGNOFF_NETLIST"]

# The PTAT resistor's body makes no noise in .noise, so its thermal noise is added beside it, at the value
# that the operating point gives.
point = simulate("op", "")
_, resistance = bench.ptat_current(point["voltages"][bench.PTAT_RESISTOR_NODE],
                                   point["currents"][bench.PROBE_SOURCE])
noisy = folder / "cells_noise.spice"
noisy.write_text(with_thermal_noise(Path(netlist).read_text(), "ptat", "VR", "VSS", resistance))
bench.emit("ptat_resistance_mohm", resistance * 1e-6)
current = simulate("noise", NOISE, noisy)["i_o"]
response = read_table(folder / "ac.txt")
freq, bp = response["frequency"].real, -response["i(v.xh.vbp)"]
tone = ac.bandpass(freq, bp)["f0_hz"]

# input-referred noise through the BP response, 100 Hz to 10 kHz
noise = read_table(folder / "noise.txt")
if len(noise["frequency"]) != len(freq) or not all(abs(noise["frequency"].real / freq - 1) < 1e-9):
    sys.exit("the noise and AC sweeps do not share their frequencies")
noise_rms = integrated_rms(freq, output_noise(freq, noise["inoise_spectrum"].real, bp), 100.0, 10e3)

runs = {}


def thd_at(modulation):
    part = f"tone_{len(runs)}"
    simulate(part, TONE.format(part=part, amplitude=modulation * current, tone=tone,
                               step=1 / tone / 400, stop=24 / tone))
    table = read_table(folder / f"{part}.txt")
    result = harmonics(table["time"], -table["i(v.xh.vbp)"], tone, cycles=8)
    runs[modulation] = result
    return result["thd_pct"]


# a fixed count of bisections between index 0.3 and 0.98
level, tried = bisect(thd_at, 0.3, 0.98, 1.0, iterations=5)
nearest = min(runs, key=lambda modulation: abs(modulation - level))
signal_rms = runs[nearest]["amplitudes"][0] / math.sqrt(2)
bench.emit("modulation_at_1pct", level)
bench.emit("thd_at_level_pct", runs[nearest]["thd_pct"])
bench.emit("noise_rms_pa", noise_rms * 1e12)
bench.emit("dr_db", dynamic_range_db(signal_rms, noise_rms))
