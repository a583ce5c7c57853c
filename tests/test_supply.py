import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from spilda.supply import input_referred_db, level_at, step_disturbance, supply_rejection

ROOT = Path(__file__).parent.parent
FREQ = np.logspace(2, 4, 81)
I_O = 5e-9

spec = importlib.util.spec_from_file_location("supply_bench", ROOT / "benches" / "supply.py")
supply_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(supply_bench)

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "figures" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def bandpass(freq, f0=1000.0, q=2.0):
    s = 1j * freq / f0
    return (s / q) / (s**2 + s / q + 1)


def supply_path(freq):
    """1 nA/V with a zero at 3 kHz and a phase that the measure must ignore."""
    return -1e-9 * (1 + 1j * freq / 3000)


# AC

def test_rejection_of_a_known_transfer():
    result = supply_rejection(FREQ, supply_path(FREQ), bandpass(FREQ, f0=1234.0), I_O)
    expected = 20 * math.log10(1e-9 * math.hypot(1, 1234 / 3000) / I_O)
    assert result["f0_hz"] == pytest.approx(1234.0, rel=3e-4)
    assert result["rejection_db"] == pytest.approx(expected, abs=1e-3)
    assert result["curve_db"][0] == pytest.approx(20 * math.log10(abs(supply_path(FREQ[0]) / bandpass(FREQ[0], 1234.0)) / I_O))


def test_rejection_scales_with_the_signal_gain_and_i_o():
    base = supply_rejection(FREQ, supply_path(FREQ), bandpass(FREQ), I_O)["rejection_db"]
    louder = supply_rejection(FREQ, supply_path(FREQ), 2 * bandpass(FREQ), I_O)["rejection_db"]
    larger = supply_rejection(FREQ, supply_path(FREQ), bandpass(FREQ), 2 * I_O)["rejection_db"]
    stronger = supply_rejection(FREQ, 2 * supply_path(FREQ), bandpass(FREQ), I_O)["rejection_db"]
    assert louder == pytest.approx(base - 20 * math.log10(2), abs=1e-6)
    assert larger == pytest.approx(base - 20 * math.log10(2), abs=1e-6)
    assert stronger == pytest.approx(base + 20 * math.log10(2), abs=1e-6)
    assert base == pytest.approx(20 * math.log10(math.hypot(1, 1 / 3) / 5), abs=1e-3)


def test_level_at_reads_between_points():
    level = 20 * np.log10(np.abs(bandpass(FREQ)))
    assert level_at(FREQ, level, 1000.0) == pytest.approx(0.0, abs=1e-3)
    assert level_at(FREQ, level, 2000.0) == pytest.approx(20 * math.log10(abs(bandpass(2000.0))), abs=1e-3)
    with pytest.raises(ValueError, match="outside the sweep"):
        level_at(FREQ, level, 20000.0)


@pytest.mark.parametrize("change", ["nan", "short", "zero", "reversed"])
def test_rejection_rejects_garbled_responses(change):
    supply, signal, freq = supply_path(FREQ), bandpass(FREQ), FREQ
    if change == "nan":
        supply[10] = np.nan
    elif change == "short":
        supply = supply[:-1]
    elif change == "zero":
        supply[10] = 0
    else:
        freq = FREQ[::-1]
    with pytest.raises(ValueError):
        supply_rejection(freq, supply, signal, I_O)


@pytest.mark.parametrize("i_o", [0.0, -I_O, float("nan"), None])
def test_rejection_needs_a_positive_i_o(i_o):
    with pytest.raises(ValueError):
        input_referred_db(FREQ, supply_path(FREQ), bandpass(FREQ), i_o)


def test_rejection_needs_f0_inside_the_sweep():
    with pytest.raises(ValueError, match="end of the sweep"):
        supply_rejection(FREQ, supply_path(FREQ), bandpass(FREQ, f0=20000.0), I_O)


# STEP

TIME = np.arange(0, 11e-3 + 1e-9, 5e-6)
START = 1e-3
DC = 5e-9


def after(tau=0.5e-3):
    return np.where(TIME >= START, np.exp(-(TIME - START) / tau), 0.0)


def bump(centre, width=0.1e-3):
    return np.exp(-((TIME - centre) / width) ** 2)


@pytest.mark.parametrize("sign", [1, -1])
def test_step_peak_of_a_decay_in_either_direction(sign):
    result = step_disturbance(TIME, DC * (1 + sign * 0.012 * after()), START, 1e-3)
    assert result["peak"] == pytest.approx(0.012, rel=1e-6)
    assert result["shift"] == pytest.approx(0, abs=1e-9)


def test_step_settled_shift():
    settle = np.where(TIME >= START, 1 - np.exp(-(TIME - START) / 0.5e-3), 0.0)
    result = step_disturbance(TIME, DC * (1 + 0.003 * settle), START, 1e-3)
    assert result["shift"] == pytest.approx(0.003, rel=1e-6)
    assert result["peak"] == pytest.approx(0.003, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.01, -0.02), (-0.02, 0.01), (0.02, -0.01), (-0.01, 0.02)])
def test_step_takes_the_larger_excursion_in_either_order(first, second):
    current = DC * (1 + first * bump(2e-3) + second * bump(4e-3))
    assert step_disturbance(TIME, current, START, 1e-3)["peak"] == pytest.approx(0.02, rel=1e-4)


def test_step_fails_when_the_output_rings_to_the_end():
    ringing = np.where(TIME >= START, np.sin(2 * np.pi * 1e3 * (TIME - START)), 0.0)
    with pytest.raises(ValueError, match="still moves"):
        step_disturbance(TIME, DC * (1 + 0.01 * ringing), START, 1e-3)


def test_step_fails_when_the_output_moves_before_the_step():
    with pytest.raises(ValueError, match="before the step"):
        step_disturbance(TIME, DC * (1 + 0.01 * bump(0.8e-3) + 0.01 * after()), START, 1e-3)


def test_step_fails_on_a_sink_current_with_its_sign():
    with pytest.raises(ValueError, match="DC part"):
        step_disturbance(TIME, -DC * (1 + 0.01 * after()), START, 1e-3)


@pytest.mark.parametrize("change", ["nan", "short", "backwards", "late step"])
def test_step_rejects_garbled_input(change):
    time, current, start = TIME.copy(), DC * (1 + 0.01 * after()), START
    if change == "nan":
        current[100] = np.nan
    elif change == "short":
        current = current[:-1]
    elif change == "backwards":
        time[50], time[51] = time[51], time[50]
    else:
        start = 10.5e-3
    with pytest.raises(ValueError):
        step_disturbance(time, current, start, 1e-3)


# BENCH

def supplies(load_steps=True):
    vdd = np.where(TIME < START, 1.8, 1.85)
    return {"v(vdd)": vdd, supply_bench.LOAD_SUPPLY: vdd if load_steps else np.full(len(TIME), 1.8)}


def test_bench_accepts_a_load_supply_that_follows_vdd():
    supply_bench.check_supplies(supplies(), 1.8)


def test_bench_fails_when_the_load_supply_stays_put():
    with pytest.raises(RuntimeError, match="v\\(xh.supply\\) runs from 1.8 V to 1.8 V"):
        supply_bench.check_supplies(supplies(load_steps=False), 1.8)


def test_bench_fails_at_another_supply():
    with pytest.raises(RuntimeError, match="not from 1.62 V"):
        supply_bench.check_supplies(supplies(), 1.62)


# PLOT INPUT

def supply_run(folder, rejection=-6.0, f0=1000.0):
    """A supply run folder as signoff leaves it, with a flat curve at `rejection`."""
    folder.mkdir(parents=True)
    lines = ["frequency_hz,rejection_db"] + [f"{f:.6g},{rejection}" for f in FREQ]
    (folder / "supply_rejection.csv").write_text("\n".join(lines) + "\n")
    (folder / "post.log").write_text(f"f0_hz = {f0}\nsupply_rejection_db = {rejection}\n")
    (folder / "cells.spice").write_text(f"{plots.EXTRACTED_MARK}\n.subckt core A B\n.ends\n")
    (folder / "run.sp").write_text("* run\n.temp 27\n.param vdd=1.8\n.param temp_c=27\n")
    return folder


def test_plot_reads_a_supply_run(tmp_path):
    freq, level, figures = plots.read_supply(supply_run(tmp_path / "tt", rejection=-7.5, f0=987.0))
    assert len(freq) == len(FREQ) and freq[0] == pytest.approx(100)
    assert np.all(level == -7.5)
    assert figures == {"f0_hz": 987.0, "supply_rejection_db": -7.5}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("rejection_db", "level_db", 1), "columns"),
    (lambda text: text.replace("-6.0", "-6.0x", 1), "not a number"),
    (lambda text: text.replace("-6.0", "-6.0,1", 1), "3 fields"),
    (lambda text: "\n".join(text.splitlines()[:3]), "too few"),
    (lambda text: "\n".join([text.splitlines()[0]] + text.splitlines()[:0:-1]), "increasing"),
])
def test_plot_rejects_a_garbled_curve(tmp_path, change, message):
    folder = supply_run(tmp_path / "tt")
    path = folder / "supply_rejection.csv"
    path.write_text(change(path.read_text()))
    with pytest.raises(ValueError, match=message):
        plots.read_supply(folder)


def test_plot_needs_the_printed_figures(tmp_path):
    folder = supply_run(tmp_path / "tt")
    (folder / "post.log").write_text("f0_hz = 1000\n")
    with pytest.raises(ValueError, match="supply_rejection_db"):
        plots.read_supply(folder)


def test_plot_reads_a_row_bound(tmp_path):
    config = tmp_path / "spilda.toml"
    config.write_text('[[spec]]\nname = "supply_rejection"\nfigure = "supply.supply_rejection_db"\nmax = -3\n')
    assert plots.row_bound("supply_rejection", "max", config) == -3
    with pytest.raises(ValueError, match="no row supply_step"):
        plots.row_bound("supply_step", "max", config)


def test_plot_draws_only_the_supply_figure(tmp_path):
    runs = tmp_path / "supply"
    for corner in plots.CORNERS:
        supply_run(runs / "spec" / "supply" / corner)
    out = tmp_path / "figures"
    out.mkdir()
    plots.main(["--runs", str(tmp_path / "none"), "--supply", str(runs), "--figures", "supply", "--out", str(out)])
    assert [path.name for path in out.iterdir()] == ["supply_rejection.png"]
