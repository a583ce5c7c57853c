import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("sweep", ROOT / "model" / "sweep.py")
sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep)

TONE = 1000.0
CARD = ".model channel spilda\n+ io=5e-09\n+ n=1.45\n+ n_log=1.46\n+ c12=4e-13\n"


def tone(amplitude, second=0.0, third=0.0, dc=5e-9):
    """Sink currents (negative) of a tone with given harmonics, 24 periods at 400 points a period."""
    time = np.arange(24 * 400) / (400 * TONE)
    phase = 2 * np.pi * TONE * time
    return time, -(dc + amplitude * (np.sin(phase) + second * np.sin(2 * phase) + third * np.sin(3 * phase)))


# TONES

def test_tone_figures_of_known_harmonics():
    time, bp = tone(2.5e-9, second=0.004, third=0.002)
    _, lp = tone(5e-9)
    _, hp = tone(5.2e-9, second=0.01)
    figures = sweep.tone_figures(time, {"bp": bp, "lp": lp, "hp": hp}, TONE)
    assert figures["bp_na"] == pytest.approx(2.5, rel=1e-3)
    assert figures["lp_na"] == pytest.approx(5.0, rel=1e-3)
    assert figures["hp_na"] == pytest.approx(5.2, rel=1e-3)
    assert figures["h2_pct"] == pytest.approx(0.4, rel=1e-2)
    assert figures["h3_pct"] == pytest.approx(0.2, rel=1e-2)
    assert figures["thd_pct"] == pytest.approx(100 * np.hypot(0.004, 0.002), rel=1e-2)


def test_tone_figures_take_the_bp_harmonics_only():
    time, bp = tone(2.5e-9, third=0.004)
    _, lp = tone(5e-9, second=0.01)
    figures = sweep.tone_figures(time, {"bp": bp, "lp": lp, "hp": lp}, TONE)
    assert figures["h2_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["h3_pct"] == pytest.approx(0.4, rel=1e-2)


# CARDS

def test_with_terms_sets_values_and_names():
    card = sweep.with_terms(CARD, {"c12": 0, "n_log": "n"})
    assert "+ c12=0\n" in card
    assert "+ n_log=1.45\n" in card
    assert "+ io=5e-09\n" in card


def test_with_terms_refuses_an_unknown_parameter():
    with pytest.raises(KeyError):
        sweep.with_terms(CARD, {"c13": 0})


# RUNS

def test_run_folder_must_exist(tmp_path):
    with pytest.raises(FileNotFoundError):
        sweep.run_folder(tmp_path, "tt", "model")


def test_transistor_row_wants_the_extracted_core(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench thd\n.subckt core A B\n.ends\n")
    (tmp_path / "tone.txt").write_text("tone_hz = 1000\n")
    with pytest.raises(ValueError, match="extracted core"):
        sweep.transistor_row(tmp_path)


def test_transistor_row_of_an_extracted_run(tmp_path):
    (tmp_path / "cells.spice").write_text(f"{sweep.EXTRACTED_MARK}\n.subckt core A B\n.ends\n")
    (tmp_path / "tone.txt").write_text("tone_hz = 1000\n")
    time, bp = tone(2.6e-9, second=0.001)
    _, lp = tone(5.1e-9)
    _, hp = tone(5.2e-9)
    names = "time i(v.xh.vbp) i(v.xh.vlp) i(v.xh.vhp)"
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in zip(time, bp, lp, hp))
    (tmp_path / "thd.txt").write_text(f"{names}\n{rows}\n")
    figures = sweep.transistor_row(tmp_path)
    assert figures["bp_na"] == pytest.approx(2.6, rel=1e-3)
    assert figures["h2_pct"] == pytest.approx(0.1, rel=2e-2)
