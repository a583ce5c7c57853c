from spilda import ac, bench
from spilda.prediction import predicted_f0
from spilda.waves import read_figures, read_table

folder = bench.run_folder()
vdd, temp = bench.corner()
bench.input_bias_error_pct(bench.operating_point(folder / "op.txt", vdd, temp))
enabled = bench.operating_point(folder / "op_on.txt", vdd, temp)

f0 = {}
for state in ("off", "on"):
    table = read_table(folder / f"ac_{state}.txt")
    f0[state] = ac.bandpass(table["frequency"].real, -table["i(v.xh.vbp)"])["f0_hz"]

# the pad sinks ITEST, so the pad source's current is negative
pad = read_figures(folder / "itest.txt", names=["itest_05", "itest_13", "itest_off"])
reading = -enabled["currents"]["vpad"]
bench.emit("itest_na", reading * 1e9)
bench.emit("itest_05_na", -pad["itest_05"] * 1e9)
bench.emit("itest_13_na", -pad["itest_13"] * 1e9)
bench.emit("itest_off_pa", -pad["itest_off"] * 1e12)

# settling to 1 % of the DC reading after the enable edge at 0.5 ms
tran = read_table(folder / "tran.txt")
time, itest = tran["time"], -tran["i(vpad)"]
outside = (time > 0.5e-3) & (abs(itest - reading) > 0.01 * reading)
if not outside.any():
    raise RuntimeError("ITEST never moved after the enable edge")
bench.emit("itest_settle_us", (time[outside].max() - 0.5e-3) * 1e6)

predicted = predicted_f0(reading, temp)
bench.emit("f0_measured_hz", f0["off"])
bench.emit("f0_predicted_hz", predicted)
bench.emit("f0_error_pct", 100 * abs(predicted - f0["off"]) / f0["off"])
bench.emit("f0_shift_pct", 100 * abs(f0["on"] - f0["off"]) / f0["off"])
