import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from spilda import bench, prediction, trim
from spilda.oppoint import thermal_voltage
from spilda.waves import read_figures

CASES = Path(__file__).parent / "cases"


def simple_prediction(itest):
    """500 nA predicts 1 kHz, so the hand-written readings do not follow refits of the test prediction."""
    return itest * 2e9


# SCALING

def test_scaled_f0_follows_the_string_length():
    assert trim.scaled_f0(1000, 18, 0) == pytest.approx(1000 * 55 / 73, rel=1e-12)
    assert trim.scaled_f0(1000, 18, 31) == pytest.approx(1000 * 55 / 42, rel=1e-12)
    assert trim.scaled_f0(1000, 31, 18) == pytest.approx(1000 * 42 / 55, rel=1e-12)
    assert trim.scaled_f0(1000, 18, 18) == 1000


@pytest.mark.parametrize("code", [18.5, 32, -1, "x", float("nan"), None, True])
def test_scaled_f0_rejects_a_code_outside_the_range(code):
    with pytest.raises(ValueError):
        trim.scaled_f0(1000, 18, code)
    with pytest.raises(ValueError):
        trim.scaled_f0(1000, code, 18)


# FIRST CHOICE

@pytest.mark.parametrize("f0, code", [(1000, 18), (968, 20), (1020, 17), (770, 31), (1006.3, 18)])
def test_nearest_code_from_the_default(f0, code):
    assert trim.nearest_code(f0) == code


def test_nearest_code_from_another_code():
    # 1006.3 Hz read at code 20 stays; 987.7 Hz at code 19 is 1006.3 Hz at 20
    assert trim.nearest_code(1006.3, code=20) == 20
    assert trim.nearest_code(987.7, code=19) == 20


@pytest.mark.parametrize("f0, code", [(700, 31), (484, 31), (1400, 0), (2000, 0)])
def test_nearest_code_clamps_at_both_ends(f0, code):
    assert trim.nearest_code(f0) == code


@pytest.mark.parametrize("f0", [0, -968, float("nan"), "968 Hz", None])
def test_nearest_code_rejects_a_garbled_prediction(f0):
    with pytest.raises(ValueError):
        trim.nearest_code(f0)


# SECOND READING

@pytest.mark.parametrize("f0, code, expected", [
    (1008, 20, 20), (992, 20, 20),      # inside half a step either way
    (1012, 20, 19), (988, 20, 21),      # beyond it, one code toward 1 kHz either way
    (1015, 20, 19), (985, 20, 21),
    (1000, 18, 18),
])
def test_corrected_code_moves_one_code_toward_the_target(f0, code, expected):
    assert trim.corrected_code(f0, code) == expected


@pytest.mark.parametrize("f0, code, expected", [(900, 31, 31), (1100, 0, 0), (1100, 31, 30), (900, 0, 1)])
def test_corrected_code_clamps_at_both_ends(f0, code, expected):
    assert trim.corrected_code(f0, code) == expected


# THE CHOICE IN NGSPICE

def test_the_deck_chooses_as_python_does(tmp_path):
    generator = np.random.default_rng(7)
    firsts = [1000, 968, 1020, 770, 700, 484, 1400, 2000, *generator.uniform(650, 1500, 24)]
    cases = []
    for first in firsts:
        code = trim.nearest_code(first)
        cases.append((first, trim.scaled_f0(first, 18, code) * generator.uniform(0.96, 1.04)))
    cases += [(700, 900), (1400, 1100), (700, 1100), (1400, 900)]

    lines = ["choice against Python", "r1 a 0 1", ".control", "set numdgt=12", "op"]
    for index, (first, second) in enumerate(cases):
        lines += [f"let f0_pred_first = {float(first)!r}", trim.control(trim.CHOICE), f"let chosen_{index} = code_first",
                  f"print chosen_{index} >> codes.txt", 'set code_first = "$&code_first"',
                  f"let f0_pred_second = {float(second)!r}", trim.control(trim.CORRECTION),
                  f"let corrected_{index} = code", f"print corrected_{index} >> codes.txt"]
    bench.run_deck(tmp_path, "choice", "\n".join(lines + [".endc", ".end", ""]))

    codes = read_figures(tmp_path / "codes.txt")
    for index, (first, second) in enumerate(cases):
        chosen = trim.nearest_code(first)
        assert codes[f"chosen_{index}"] == chosen, (first, second)
        assert codes[f"corrected_{index}"] == trim.corrected_code(second, chosen), (first, second)
    assert {codes[f"chosen_{index}"] for index in range(len(cases))} >= {0, 31}


# PREDICTION

def test_tester_prediction_is_the_test_modes_own_at_27_c():
    itest = prediction.RATIO * 2 * math.pi * 1e3 * prediction.CAPACITANCE * prediction.SLOPE * thermal_voltage(27)
    assert trim.tester_prediction(itest) == pytest.approx(1e3, rel=1e-9)
    assert trim.tester_prediction(2 * itest) == pytest.approx(2e3, rel=1e-9)


# READINGS AND AC TABLES

def run_folder(tmp_path, **changes):
    """The hand-written case in a run folder, with readings replaced (a value) or left out (None)."""
    lines = []
    for line in (CASES / "trim_readings.txt").read_text().splitlines():
        name = line.split(" = ")[0]
        if name in changes:
            if changes[name] is None:
                continue
            line = f"{name} = {changes[name]}"
        lines.append(line)
    (tmp_path / "readings.txt").write_text("\n".join(lines) + "\n")
    shutil.copy(CASES / "trim_ac_test.txt", tmp_path / "ac_test.txt")
    shutil.copy(CASES / "trim_ac_corner.txt", tmp_path / "ac_corner.txt")
    return tmp_path


def test_evaluate_the_hand_written_case(tmp_path):
    figures = trim.evaluate(run_folder(tmp_path), 1.62, 0.0, predict=simple_prediction)
    assert figures["code_first"] == 20
    assert figures["code"] == 20
    assert figures["f0_pred_first_hz"] == pytest.approx(968, rel=1e-9)
    assert figures["f0_pred_second_hz"] == pytest.approx(1008, rel=1e-9)
    assert figures["f0_test_hz"] == pytest.approx(1006, rel=1e-4)
    assert figures["error_test_pct"] == pytest.approx(0.6, abs=0.01)
    assert figures["f0_hz"] == pytest.approx(958, rel=1e-4)
    assert figures["error_pct"] == pytest.approx(4.2, abs=0.01)
    assert figures["itest_first_na"] == pytest.approx(484, rel=1e-9)
    assert figures["itest_second_na"] == pytest.approx(504, rel=1e-9)


def test_evaluate_takes_the_corrected_code(tmp_path):
    folder = run_folder(tmp_path, itest_second=5.06e-7, f0_pred_second=1012, code=19)
    figures = trim.evaluate(folder, 1.62, 0.0, predict=simple_prediction)
    assert (figures["code_first"], figures["code"]) == (20, 19)


@pytest.mark.parametrize("changes", [{"code_first": 19}, {"code_first": 21}, {"code": 19}, {"code": 21},
                                     {"itest_second": 5.06e-7, "f0_pred_second": 1012}])
def test_evaluate_fails_where_the_deck_chose_otherwise(tmp_path, changes):
    with pytest.raises(RuntimeError, match="chose"):
        trim.evaluate(run_folder(tmp_path, **changes), 1.62, 0.0, predict=simple_prediction)


@pytest.mark.parametrize("changes", [{"f0_pred_first": 936}, {"f0_pred_second": 1009}])
def test_evaluate_fails_where_the_deck_predicted_otherwise(tmp_path, changes):
    with pytest.raises(RuntimeError, match="predicts"):
        trim.evaluate(run_folder(tmp_path, **changes), 1.62, 0.0, predict=simple_prediction)


def test_evaluate_uses_the_test_prediction_by_default(tmp_path):
    # 484 nA predicts 968 Hz only with the simple prediction above
    with pytest.raises(RuntimeError, match="predicts"):
        trim.evaluate(run_folder(tmp_path), 1.62, 0.0)


@pytest.mark.parametrize("changes", [{"vdd_first": 1.62}, {"temp_second": 0}, {"temp_c_test": 0},
                                     {"vdd_corner": 1.8}, {"temp_corner": 27}, {"temp_c_corner": 27}])
def test_evaluate_fails_at_the_wrong_condition(tmp_path, changes):
    with pytest.raises(RuntimeError, match="asked for"):
        trim.evaluate(run_folder(tmp_path, **changes), 1.62, 0.0, predict=simple_prediction)


def test_evaluate_fails_at_another_corner(tmp_path):
    with pytest.raises(RuntimeError, match="vdd_corner"):
        trim.evaluate(run_folder(tmp_path), 1.8, 27.0, predict=simple_prediction)


@pytest.mark.parametrize("changes", [{"itest_first": None}, {"code": None}, {"temp_c_corner": None},
                                     {"itest_second": "garbled"}, {"code_first": "nan"}, {"code": 20.5}])
def test_evaluate_fails_on_missing_or_garbled_readings(tmp_path, changes):
    with pytest.raises(ValueError):
        trim.evaluate(run_folder(tmp_path, **changes), 1.62, 0.0, predict=simple_prediction)


@pytest.mark.parametrize("itest", [0, -4.84e-7])
def test_evaluate_fails_on_a_dead_test_current(tmp_path, itest):
    with pytest.raises(ValueError, match="itest"):
        trim.evaluate(run_folder(tmp_path, itest_first=itest), 1.62, 0.0)


@pytest.mark.parametrize("name", ["readings.txt", "ac_test.txt", "ac_corner.txt"])
def test_evaluate_fails_on_a_missing_file(tmp_path, name):
    (run_folder(tmp_path) / name).unlink()
    with pytest.raises(ValueError, match=name):
        trim.evaluate(tmp_path, 1.62, 0.0, predict=simple_prediction)


def test_evaluate_fails_on_an_empty_readings_file(tmp_path):
    (run_folder(tmp_path) / "readings.txt").write_text("")
    with pytest.raises(ValueError, match="empty"):
        trim.evaluate(tmp_path, 1.62, 0.0, predict=simple_prediction)


def test_bandpass_f0_needs_the_bp_current(tmp_path):
    table = (CASES / "trim_ac_test.txt").read_text().replace("i(v.xh.vbp)", "i(v.xh.vlp)")
    (tmp_path / "ac.txt").write_text(table)
    with pytest.raises(ValueError, match="i\\(v.xh.vbp\\)"):
        trim.bandpass_f0(tmp_path / "ac.txt")
