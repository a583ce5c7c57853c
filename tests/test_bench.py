import math
import re
from pathlib import Path

import numpy as np
import pytest

from spilda import bench
from spilda.oppoint import OperatingPointError

CASES = Path(__file__).parent / "cases"
HEALTHY = CASES / "bench_op.txt"
DEAD = CASES / "bench_dead_op.txt"
I_O = 0.054 * 5e-9 / 0.05     # V(src) of 54 mV on a 10 Mohm resistor


def rewrite(tmp_path, name, value=None):
    """The healthy operating point with one entry set to value, added, or left out (value None)."""
    lines, found = [], False
    for line in HEALTHY.read_text().splitlines():
        if line.split(" = ")[0] == name:
            found = True
            if value is None:
                continue
            line = f"{name} = {value}"
        lines.append(line)
    if not found:
        lines.append(f"{name} = {value}")
    path = tmp_path / "op.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


# RUN FOLDER AND CORNER

def test_run_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.run_folder() == tmp_path


@pytest.mark.parametrize("folder", [None, "", "absent", "file.txt"])
def test_run_folder_rejects_a_missing_folder(monkeypatch, tmp_path, folder):
    (tmp_path / "file.txt").write_text("")
    if folder is None:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / folder) if folder else "")
    with pytest.raises(RuntimeError, match="SIGNOFF_DIR"):
        bench.run_folder()


@pytest.mark.parametrize("vdd, temp, expected", [("1.8", "27", (1.8, 27.0)),
                                                 ("1.62", "0", (1.62, 0.0)),
                                                 ("1.98", "70.0", (1.98, 70.0))])
def test_corner(monkeypatch, vdd, temp, expected):
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    monkeypatch.setenv("SIGNOFF_TEMP_C", temp)
    assert bench.corner() == expected


@pytest.mark.parametrize("vdd, temp, temp_c", [(None, "27", "27"), ("1.8", None, "27"), ("1.8", "27", None),
                                               ("1.8V", "27", "27"), ("1.8", "", "27"), ("1.8", "27", "27C")])
def test_corner_rejects_a_missing_or_garbled_corner(monkeypatch, vdd, temp, temp_c):
    for name, value in (("SIGNOFF_VDD", vdd), ("SIGNOFF_TEMP", temp), ("SIGNOFF_TEMP_C", temp_c)):
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    with pytest.raises(RuntimeError, match="corner"):
        bench.corner()


@pytest.mark.parametrize("temp, temp_c", [("0", "27"), ("27", "0"), ("70", "69")])
def test_corner_rejects_temp_c_apart_from_the_temperature(monkeypatch, temp, temp_c):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    monkeypatch.setenv("SIGNOFF_TEMP_C", temp_c)
    with pytest.raises(RuntimeError, match="temp_c"):
        bench.corner()


# EMIT

def test_emit_prints_name_equals_number(capsys):
    bench.emit("f0_hz", 1000.4567891)
    bench.emit("idd_na", np.float64(-3.2e-9))
    bench.emit("q", 2)
    assert capsys.readouterr().out == "f0_hz = 1000.46\nidd_na = -3.2e-09\nq = 2\n"


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, np.float64("nan"), "abc"])
def test_emit_rejects_a_value_that_is_not_a_finite_number(capsys, value):
    with pytest.raises(ValueError):
        bench.emit("f0_hz", value)
    assert capsys.readouterr().out == ""


# PTAT CURRENT

@pytest.mark.parametrize("probe_current", [-5e-9, 5e-9])
def test_ptat_current(probe_current):
    current, resistance = bench.ptat_current(0.054, probe_current)
    assert current == pytest.approx(I_O, rel=1e-12)
    assert resistance == pytest.approx(10e6, rel=1e-12)


def test_ptat_current_keeps_the_sign_of_the_voltage():
    current, _ = bench.ptat_current(-0.054, -5e-9)
    assert current == pytest.approx(-I_O, rel=1e-12)


@pytest.mark.parametrize("probe_current", [0.0, -0.0, 0])
def test_ptat_current_rejects_a_dead_probe(probe_current):
    with pytest.raises(ValueError, match="no current"):
        bench.ptat_current(0.054, probe_current)


# OPERATING POINT

@pytest.mark.parametrize("vdd, temp", [(1.8, 27.0), (1.62, 0.0), (1.98, 70.0)])
def test_operating_point_of_a_healthy_channel(vdd, temp):
    point = bench.operating_point(HEALTHY, vdd, temp)
    assert point["i_o"] == pytest.approx(I_O, rel=1e-9)
    assert point["voltages"]["xdut.vr"] == 0.054
    assert point["voltages"]["iin"] == 0.45
    assert point["voltages"]["xdut.s1"] == 0.08
    assert point["currents"] == {"v.xdut.vlog": -2.7e-11, "v.xh.vprobe": -5e-9,
                                 "v.xh.vreturn": 2.7e-11, "vdd": 0.0}


def test_operating_point_rejects_a_dead_ptat():
    with pytest.raises(OperatingPointError, match="PTAT"):
        bench.operating_point(DEAD, 1.8, 27.0)


@pytest.mark.parametrize("voltage", ["0.108", "0.027", "-0.054", "3.12e+02"])
def test_operating_point_rejects_a_wrong_ptat_voltage(tmp_path, voltage):
    with pytest.raises(OperatingPointError, match="PTAT"):
        bench.operating_point(rewrite(tmp_path, "xdut.vr", voltage), 1.8, 27.0)


@pytest.mark.parametrize("name, voltage", [("xdut.xptat.xr.r3", "3.12e+02"), ("xdut.s1", "-0.5"),
                                           ("xdut.vbp", "2.2")])
def test_operating_point_rejects_a_node_outside_the_rails(tmp_path, name, voltage):
    with pytest.raises(OperatingPointError, match=name.replace(".", r"\.")):
        bench.operating_point(rewrite(tmp_path, name, voltage), 1.8, 27.0)


@pytest.mark.parametrize("name, voltage", [("xdut.s1", "1.7"), ("xdut.s2", "0.005")])
def test_operating_point_rejects_a_latched_integrator(tmp_path, name, voltage):
    with pytest.raises(OperatingPointError, match=name.replace(".", r"\.")):
        bench.operating_point(rewrite(tmp_path, name, voltage), 1.8, 27.0)


@pytest.mark.parametrize("name", ["xdut.vr", "v.xh.vprobe#branch", "xdut.s2"])
def test_operating_point_rejects_a_missing_entry(tmp_path, name):
    with pytest.raises(KeyError, match=name.removesuffix("#branch").replace(".", r"\.")):
        bench.operating_point(rewrite(tmp_path, name), 1.8, 27.0)


def test_operating_point_rejects_a_dead_probe(tmp_path):
    with pytest.raises(ValueError, match="no current"):
        bench.operating_point(rewrite(tmp_path, "v.xh.vprobe#branch", "0.0000000000e+00"), 1.8, 27.0)


@pytest.mark.parametrize("name, value", [("xdut.vr", "abc"), ("v.xh.vprobe#branch", "nan"),
                                         ("xh.probe", "")])
def test_operating_point_rejects_a_garbled_file(tmp_path, name, value):
    with pytest.raises(ValueError):
        bench.operating_point(rewrite(tmp_path, name, value), 1.8, 27.0)


def test_operating_point_rejects_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        bench.operating_point(tmp_path / "absent.txt", 1.8, 27.0)


# FOLLOWERS

def test_check_followers():
    bench.check_followers({"xdut.s1": 0.08, "xdut.s2": 0.081, "xdut.vbp": 0.34})
    bench.check_followers({"xdut.s1": 0.02, "xdut.s2": 0.25})


@pytest.mark.parametrize("node", bench.SOURCE_NODES)
@pytest.mark.parametrize("voltage", [0.0, 0.015, 0.3, 1.2, -0.08])
def test_check_followers_rejects_a_source_node_out_of_range(node, voltage):
    voltages = dict.fromkeys(bench.SOURCE_NODES, 0.08) | {node: voltage}
    with pytest.raises(OperatingPointError, match=node.replace(".", r"\.")):
        bench.check_followers(voltages)


@pytest.mark.parametrize("node", bench.SOURCE_NODES)
def test_check_followers_rejects_a_missing_node(node):
    voltages = {name: 0.08 for name in bench.SOURCE_NODES if name != node}
    with pytest.raises(KeyError, match=node.replace(".", r"\.")):
        bench.check_followers(voltages)


# TRANSIENT END

def transient(**last):
    """A start-up transient of three points, dead at the first and healthy at the last unless changed."""
    table = {name: np.array([0.0, 0.2, 0.34]) for name in bench.WATCHED}
    table["v(xdut.vr)"] = np.array([0.0, 0.02, 0.054])
    table["i(v.xh.vprobe)"] = np.array([0.0, -5e-9, -5e-9])
    for node in bench.SOURCE_NODES:
        table[f"v({node})"] = np.array([0.0, 0.02, 0.08])
    for name, value in last.items():
        table[name][-1] = value
    return table


@pytest.mark.parametrize("vdd, temp", [(1.8, 27.0), (1.62, 0.0), (1.98, 70.0)])
def test_transient_end(vdd, temp):
    assert bench.transient_end(transient(), vdd, temp) == pytest.approx(I_O, rel=1e-12)


@pytest.mark.parametrize("voltage", [2e-5, 0.108, -0.054])
def test_transient_end_rejects_a_wrong_ptat(voltage):
    with pytest.raises(OperatingPointError, match="PTAT"):
        bench.transient_end(transient(**{"v(xdut.vr)": voltage}), 1.8, 27.0)


@pytest.mark.parametrize("name, voltage", [("v(xdut.vbp)", 2.2), ("v(iin)", -0.4)])
def test_transient_end_rejects_a_node_outside_the_rails(name, voltage):
    with pytest.raises(OperatingPointError, match=re.escape(name)):
        bench.transient_end(transient(**{name: voltage}), 1.8, 27.0)


@pytest.mark.parametrize("voltage", [0.005, 0.37])
def test_transient_end_rejects_a_latched_integrator(voltage):
    with pytest.raises(OperatingPointError, match="s2"):
        bench.transient_end(transient(**{"v(xdut.s2)": voltage}), 1.8, 27.0)


@pytest.mark.parametrize("name", ["v(xdut.vlp)", "i(v.xh.vprobe)", "v(xdut.vr)", "v(xdut.s1)"])
def test_transient_end_rejects_a_missing_vector(name):
    table = transient()
    del table[name]
    with pytest.raises(KeyError, match=re.escape(name)):
        bench.transient_end(table, 1.8, 27.0)


@pytest.mark.parametrize("name, value", [("i(v.xh.vprobe)", 0.0), ("v(xdut.vbp)", math.nan),
                                         ("v(xdut.vr)", math.nan)])
def test_transient_end_rejects_garbled_input(name, value):
    with pytest.raises(ValueError):
        bench.transient_end(transient(**{name: value}), 1.8, 27.0)


# INPUT BIAS

def test_input_bias_error_pct():
    point = bench.operating_point(HEALTHY, 1.8, 27.0)
    assert bench.input_bias_error_pct(point) == pytest.approx(0.5, rel=1e-9)
    reversed_source = dict(point, currents={"v.xh.vreturn": -2.7e-11})
    assert bench.input_bias_error_pct(reversed_source) == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("source", [5.5e-11, -5.5e-11, 5.4e-9])
def test_input_bias_error_pct_rejects_a_source_that_draws_dc(source):
    point = {"currents": {"v.xh.vreturn": source}, "i_o": I_O}
    with pytest.raises(OperatingPointError, match="source"):
        bench.input_bias_error_pct(point)


def test_input_bias_error_pct_rejects_a_missing_source():
    point = {"currents": {"v.xh.vprobe": -5e-9}, "i_o": I_O}
    with pytest.raises(KeyError, match=r"v\.xh\.vreturn"):
        bench.input_bias_error_pct(point)


@pytest.mark.parametrize("source, i_o", [(math.nan, I_O), (0.0, 0.0), (0.0, -I_O), (0.0, math.nan)])
def test_input_bias_error_pct_rejects_garbled_input(source, i_o):
    with pytest.raises(ValueError):
        bench.input_bias_error_pct({"currents": {"v.xh.vreturn": source}, "i_o": i_o})


# CHANNEL DECKS

class Finished:
    def __init__(self, returncode, stdout):
        self.returncode, self.stdout, self.stderr = returncode, stdout, ""


def fake_ngspice(returncode, stdout, point):
    """Stands in for ngspice: copies a stored operating point where the deck prints it."""
    def run(command, cwd, capture_output, text):
        deck = (Path(cwd) / command[-1]).read_text()
        name = re.search(r"print all > (\S+)", deck)[1]
        (Path(cwd) / name).write_text(point.read_text())
        return Finished(returncode, stdout)
    return run


def test_simulate_channel_writes_the_deck_and_checks_its_point(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "/models/header.spice")
    monkeypatch.setattr(bench.subprocess, "run", fake_ngspice(0, "done", CASES / "bench_op.txt"))
    point = bench.simulate_channel(tmp_path, "tone_1", "A title", "cells.spice", "tran 1u 1m\n", 1.8, 27.0)
    deck = (tmp_path / "tone_1.sp").read_text()
    assert deck.startswith("A title\n.include /models/header.spice\n.include cells.spice\n")
    assert "print all > op_tone_1.txt" in deck
    assert deck.endswith("tran 1u 1m\n.endc\n.end\n")
    assert point["i_o"] > 0


@pytest.mark.parametrize("returncode, stdout", [(1, "done"), (0, "Error: unknown subckt")])
def test_simulate_channel_rejects_a_failed_run(monkeypatch, tmp_path, returncode, stdout):
    monkeypatch.setenv("SIGNOFF_HEADER", "/models/header.spice")
    monkeypatch.setattr(bench.subprocess, "run", fake_ngspice(returncode, stdout, CASES / "bench_op.txt"))
    with pytest.raises(RuntimeError, match="ngspice failed"):
        bench.simulate_channel(tmp_path, "noise", "A title", "cells.spice", "", 1.8, 27.0)


def test_simulate_channel_rejects_a_dead_point(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "/models/header.spice")
    monkeypatch.setattr(bench.subprocess, "run", fake_ngspice(0, "done", CASES / "bench_dead_op.txt"))
    with pytest.raises(OperatingPointError):
        bench.simulate_channel(tmp_path, "noise", "A title", "cells.spice", "", 1.8, 27.0)


def test_simulate_channel_needs_the_header(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(RuntimeError, match="SIGNOFF_HEADER"):
        bench.simulate_channel(tmp_path, "noise", "A title", "cells.spice", "", 1.8, 27.0)


# NGSPICE RUNS

def test_run_deck_keeps_the_log(tmp_path):
    bench.run_deck(tmp_path, "divider", "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\n"
                   "print v(b) > b.txt\n.endc\n.end\n")
    assert (tmp_path / "divider.log").is_file()
    assert "5.000000e-01" in (tmp_path / "b.txt").read_text()


def test_run_deck_fails_on_an_ngspice_error(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice failed in broken"):
        bench.run_deck(tmp_path, "broken", "broken\nv1 a 0 1\nq1 a b\n.control\nop\n.endc\n.end\n")
    assert (tmp_path / "broken.log").is_file()
