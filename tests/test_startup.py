import importlib.util
import itertools
import math
import re
from pathlib import Path

import numpy as np
import pytest

from spilda.waves import read_table

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("startup_bench", ROOT / "benches" / "startup.py")
startup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(startup)

# The case ramps the supply to 1.8 V in 100 us and steps the PTAT voltage at 0.19 ms to 0.2 ms. From
# 1 ms the BP state rises to 0.33 V with tau = 0.5 ms, within 5 mV from 1 ms + 0.5 ms ln(66) = 3.095 ms,
# and the LP state with tau = 0.25 ms, from 2.048 ms. Samples are 10 us apart.
RAMP_END_S = 100e-6
BP_SETTLED_MS = 3.09 - 0.1      # last sample outside 5 mV, from the end of the ramp
LP_SETTLED_MS = 2.04 - 0.1


def waves():
    return read_table(CASES / "startup_waves.txt")


# FIGURES OF THE CASE

def test_figures_of_known_waves():
    figures = startup.figures(waves())
    assert figures["t_start_ms"] == pytest.approx(0.19, abs=1e-6)
    assert figures["t_states_ms"] == pytest.approx(BP_SETTLED_MS, abs=1e-6)
    # LP's 300 nA pulse; not BP's 500 nA source pulse, nor HP's 1 uA before the ramp ends
    assert figures["peak_output_na"] == pytest.approx(300, abs=1e-3)


def test_ramp_end():
    table = waves()
    assert startup.ramp_end(table["time"], table["v(vdd)"]) == pytest.approx(RAMP_END_S, abs=1e-9)


def test_each_state_alone():
    table = waves()
    for name, expected in (("v(xdut.vbp)", BP_SETTLED_MS), ("v(xdut.vlp)", LP_SETTLED_MS)):
        settled = startup.states_settling(table["time"], [table[name]], RAMP_END_S)
        assert settled * 1e3 == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("order", [("v(xdut.vbp)", "v(xdut.vlp)"), ("v(xdut.vlp)", "v(xdut.vbp)")])
def test_states_settling_takes_the_later_state_in_either_order(order):
    table = waves()
    settled = startup.states_settling(table["time"], [table[name] for name in order], RAMP_END_S)
    assert settled * 1e3 == pytest.approx(BP_SETTLED_MS, abs=1e-6)


@pytest.mark.parametrize("order", list(itertools.permutations(startup.OUTPUTS)))
def test_peak_sink_takes_the_largest_output_in_any_order(order):
    table = waves()
    peak = startup.peak_sink(table["time"], [table[name] for name in order], RAMP_END_S)
    assert peak * 1e9 == pytest.approx(300, abs=1e-3)


def test_peak_sink_counts_from_the_start_it_is_given():
    table = waves()
    peak = startup.peak_sink(table["time"], [table["i(v.xh.vhp)"]], 0.0)
    assert peak * 1e9 == pytest.approx(1000, abs=1e-3)


def test_states_already_settled_at_the_ramp_end_give_zero():
    time = np.linspace(0, 10e-3, 1001)
    state = np.full_like(time, 0.33)
    state[:5] = 0.0
    assert startup.states_settling(time, [state, state], RAMP_END_S) == 0.0


# MISSING OR GARBLED WAVES

@pytest.mark.parametrize("name", ["v(vdd)", "v(xdut.vr)", "v(xdut.vlp)", "i(v.xh.vhp)"])
def test_figures_reject_a_missing_vector(name):
    table = waves()
    del table[name]
    with pytest.raises(KeyError, match=re.escape(name)):
        startup.figures(table)


@pytest.mark.parametrize("supply", ["flat", "late", "dead"])
def test_ramp_end_rejects_a_supply_without_a_settled_ramp(supply):
    time = np.linspace(0, 10e-3, 1001)
    voltage = {"flat": np.full_like(time, 1.8),
               "late": np.minimum(1.8, 1.8 * time / 8e-3),
               "dead": np.zeros_like(time)}[supply]
    with pytest.raises(RuntimeError, match="supply"):
        startup.ramp_end(time, voltage)


def test_states_that_never_settle_fail():
    table = waves()
    time = table["time"]
    drifting = 0.33 + 0.02 * np.sin(2 * math.pi * time / 1e-3)
    with pytest.raises(RuntimeError, match="states"):
        startup.states_settling(time, [table["v(xdut.vbp)"], drifting], RAMP_END_S)


def test_a_ptat_that_never_settles_fails():
    time = np.linspace(0, 10e-3, 1001)
    with pytest.raises(RuntimeError, match="PTAT"):
        startup.ptat_start(time, 0.05 + 0.01 * (time > 9.5e-3))


def test_main_rejects_waves_without_the_operating_checks(monkeypatch, tmp_path):
    (tmp_path / "startup.txt").write_text((CASES / "startup_waves.txt").read_text())
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "27"),
                        ("SIGNOFF_TEMP_C", "27")):
        monkeypatch.setenv(name, value)
    with pytest.raises(KeyError, match="transient lacks"):
        startup.main()


def test_main_rejects_a_garbled_file(monkeypatch, tmp_path):
    (tmp_path / "startup.txt").write_text(" time v(vdd)\n 0.0 0.0\n 1e-4 abc\n")
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "27"),
                        ("SIGNOFF_TEMP_C", "27")):
        monkeypatch.setenv(name, value)
    with pytest.raises(ValueError):
        startup.main()
