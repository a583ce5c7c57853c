import importlib.util
from pathlib import Path

import numpy as np
import pytest

from spilda import ac

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "sweep_case.csv"

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "figures" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

HEADER = ",".join(plots.SWEEP_COLUMNS)


def sweep_file(tmp_path, lines):
    path = tmp_path / "sweep.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def ac_run(folder, f0=1000.0, q=2.0, printed=None, temp=27):
    """A run folder as signoff leaves it for the ac bench, with an ideal biquad's response."""
    folder.mkdir(parents=True)
    freq = np.logspace(1, 5, 161)
    s = 1j * freq / f0
    denominator = s**2 + s / q + 1
    responses = {"bp": (s / q) / denominator, "lp": 1 / denominator, "hp": s**2 / denominator}

    # the outputs sink current, so the bench's vectors carry the opposite sign
    names = ["frequency"] + [f"i(v.xh.v{name})" for name in plots.OUTPUTS for _ in range(2)]
    lines = [" ".join(names)]
    for index, value in enumerate(freq):
        fields = [value] + [part for name in plots.OUTPUTS for part in (-responses[name][index].real,
                                                                       -responses[name][index].imag)]
        lines.append(" ".join(f"{field:.10e}" for field in fields))
    (folder / "ac.txt").write_text("\n".join(lines) + "\n")
    if printed is None:
        printed = ac.bandpass(freq, responses["bp"])["f0_hz"]
    (folder / "post.log").write_text(f"f0_hz = {printed:.6g}\n")
    (folder / "cells.spice").write_text(f"* The cells of bench ac\n{plots.EXTRACTED_MARK}\n.subckt core A B\n.ends\n")
    (folder / "run.sp").write_text(f"* run at tt\n.temp {temp}\n.param vdd=1.8\n.param temp_c={temp}\n")
    return folder


# SWEEP CSV

def test_sweep_case_reads_with_its_failed_rows():
    rows = plots.read_sweep(CASE)
    plots.check_sweep(rows, CASE)
    failed = [(row["corner"], row["netlist"], row["modulation"], row["status"]) for row in rows if row["status"] != "ok"]
    assert failed == [("slow", "model", 0.9, "clipped"), ("fast", "extracted", 0.5, "no convergence")]
    assert all("thd_pct" not in row for row in rows if row["status"] != "ok")
    assert len(rows) == 30


@pytest.mark.parametrize("line, message", [
    ("tt,model,0.5,0.2x,0.1,0.05,2.5,5,5,ok", "thd_pct is '0.2x'"),
    ("tt,model,0.5,0.2,0.1,0.05,2.5,5,ok", "9 fields"),
    ("tt,model,0.5,0.2,0.1,0.05,2.5,5,5,ok,extra", "11 fields"),
    ("tt,model,0.5,,0.1,0.05,2.5,5,5,ok", "thd_pct is ''"),
    ("tt,model,half,0.2,0.1,0.05,2.5,5,5,ok", "modulation"),
    ("tt,model,1.5,0.2,0.1,0.05,2.5,5,5,ok", "outside 0 to 1"),
    ("tt,schematic,0.5,0.2,0.1,0.05,2.5,5,5,ok", "netlist"),
    ("typical,model,0.5,0.2,0.1,0.05,2.5,5,5,ok", "corner"),
    ("tt,model,0.5,0.2,0.1,0.05,2.5,5,5,", "no status"),
    ("tt,model,0.5,nan,0.1,0.05,2.5,5,5,ok", "thd_pct"),
])
def test_sweep_rejects_a_garbled_row(tmp_path, line, message):
    path = sweep_file(tmp_path, [HEADER, "tt,model,0.4,0.1,0.1,0.05,2,4,4,ok", line])
    with pytest.raises(ValueError, match=message) as error:
        plots.read_sweep(path)
    assert f"{path}:3" in str(error.value)


def test_sweep_skips_comment_lines_and_keeps_line_numbers(tmp_path):
    path = sweep_file(tmp_path, ["# made by the sweep", HEADER, "tt,model,0.4,0.1,0.1,0.05,2,4,4,ok", "# note",
                                 "tt,model,0.5,bad,0.1,0.05,2.5,5,5,ok"])
    with pytest.raises(ValueError, match=f"{path}:5: thd_pct"):
        plots.read_sweep(path)


def test_sweep_rejects_a_missing_column(tmp_path):
    header = HEADER.replace(",hp_na", "")
    path = sweep_file(tmp_path, [header, "tt,model,0.5,0.2,0.1,0.05,2.5,5,ok"])
    with pytest.raises(ValueError, match="missing hp_na"):
        plots.read_sweep(path)


def test_sweep_rejects_a_row_given_twice(tmp_path):
    row = "tt,model,0.5,0.2,0.1,0.05,2.5,5,5,ok"
    with pytest.raises(ValueError, match="twice"):
        plots.read_sweep(sweep_file(tmp_path, [HEADER, row, row]))


@pytest.mark.parametrize("lines, message", [(None, "cannot read"), ([""], "empty"), ([HEADER], "no rows")])
def test_sweep_rejects_a_file_without_rows(tmp_path, lines, message):
    with pytest.raises(ValueError, match=message):
        plots.read_sweep(tmp_path / "missing.csv" if lines is None else sweep_file(tmp_path, lines))


def test_sweep_check_wants_the_extracted_points(tmp_path):
    lines = [line for line in CASE.read_text().splitlines() if not line.startswith("slow,extracted")]
    path = sweep_file(tmp_path, lines)
    with pytest.raises(ValueError, match="no extracted row at slow"):
        plots.check_sweep(plots.read_sweep(path), path)


# RUN FOLDERS

def test_f0_of_an_ac_run(tmp_path):
    folder = ac_run(tmp_path / "tt", f0=987.0)
    assert plots.read_f0(folder) == pytest.approx(987.0, rel=2e-4)
    assert plots.read_run(folder) == {"vdd": 1.8, "temp": 27.0, "temp_c": 27.0}


def test_f0_fails_without_ac_txt(tmp_path):
    folder = ac_run(tmp_path / "tt")
    (folder / "ac.txt").unlink()
    with pytest.raises(ValueError, match="ac.txt"):
        plots.read_f0(folder)


def test_f0_fails_when_the_bench_printed_another(tmp_path):
    with pytest.raises(ValueError, match="post.log"):
        plots.read_f0(ac_run(tmp_path / "tt", f0=1000.0, printed=1100.0))


def test_run_must_simulate_the_extracted_core(tmp_path):
    folder = ac_run(tmp_path / "tt")
    (folder / "cells.spice").write_text("* The cells of bench ac\n.subckt core A B\n.ends\n")
    with pytest.raises(ValueError, match="not extracted"):
        plots.read_run(folder)


def test_temperature_run_must_match_its_folder(tmp_path):
    ac_run(tmp_path / "temperature" / "40" / "spec" / "ac" / "tt_temp_40.0_temp_c_40.0", temp=27)
    with pytest.raises(ValueError, match="expected 40 C"):
        plots.temperature_folder(tmp_path, "40")


def test_samples_must_be_complete(tmp_path):
    for number in (1, 2, 4):
        (tmp_path / "spec" / "ac" / f"tt_sample_{number}").mkdir(parents=True)
    with pytest.raises(ValueError, match="missing 3"):
        plots.sample_folders(tmp_path, 4)


def test_main_fails_before_drawing_when_runs_are_missing(tmp_path):
    out = tmp_path / "figures"
    out.mkdir()
    with pytest.raises(SystemExit, match="no such run folder"):
        plots.main(["--runs", str(tmp_path / "runs"), "--sweep", str(CASE), "--out", str(out)])
    assert not list(out.iterdir())
