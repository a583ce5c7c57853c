import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "crossings"))
spec = importlib.util.spec_from_file_location("table", ROOT / "crossings" / "table.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)

POINTS = [("ss", 1.62, 0, "high"), ("fs", 1.98, 70, "low")]


def write_run(runs, point, f0, predicted=1000.0, ac_extra="", trimmed=(18, 1000.0, 0.0, 1000.0, 0.0)):
    corner = table.name(*point)
    trim = "".join(f"{key} = {value}\n" for key, value in zip(table.FIGURES["trim"], trimmed))
    for bench, text in (("ac", f"f0_hz = {f0}\nq = 2.05\nbp_peak_db = 0.4\n{ac_extra}"),
                        ("testmode", f"itest_na = 500\nf0_predicted_hz = {predicted}\nf0_error_pct = 1.5\n"),
                        ("trim", trim)):
        folder = runs / bench / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / table.LOGS.get(bench, "post.log")).write_text(text)


# MARGIN

def test_margin_of_known_frequencies():
    assert table.margin_pct(1000.0) == pytest.approx(100 / 6)
    assert table.margin_pct(1188.0) == pytest.approx(1.0)
    assert table.margin_pct(808.0) == pytest.approx(1.0)
    assert table.margin_pct(1212.0) == pytest.approx(-1.0)
    assert table.margin_pct(792.0) == pytest.approx(-1.0)


# TABLE

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_margin_picked_in_either_order(tmp_path, order):
    write_run(tmp_path, POINTS[0], 820.0)
    write_run(tmp_path, POINTS[1], 1150.0)
    text = table.table(tmp_path, [POINTS[k] for k in order])
    assert "Least margin: 2.50 % at ss_1v62_0c_high (820.0 Hz)." in text
    assert text.count("\n| ") == 2


def test_point_outside_the_limit_reads_negative(tmp_path):
    write_run(tmp_path, POINTS[0], 1250.0)
    assert "| 1250.0 | -4.17 |" in table.table(tmp_path, POINTS[:1])


def test_missing_run_fails(tmp_path):
    write_run(tmp_path, POINTS[0], 1000.0)
    with pytest.raises(ValueError):
        table.table(tmp_path, POINTS)


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path, POINTS[0], "nan")
    with pytest.raises(ValueError):
        table.table(tmp_path, POINTS[:1])


# TRIM TABLE

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_trimmed_errors_picked_in_either_order(tmp_path, order):
    write_run(tmp_path, POINTS[0], 820.0, trimmed=(7, 1025.0, 2.5, 1010.0, 1.0))
    write_run(tmp_path, POINTS[1], 1150.0, trimmed=(3, 990.0, 1.0, 960.0, 4.0))
    text = table.trim_table(tmp_path, [POINTS[k] for k in order])
    assert ("Largest trimmed error: 2.50 % at the test condition (ss_1v62_0c_high's process and passives), "
            "4.00 % at the point's own supply and temperature (fs_1v98_70c_low).") in text
    assert "| ss_1v62_0c_high | 820.0 | 7 | 1025.0 | 2.50 | 1010.0 | 1.00 |" in text


def test_missing_trim_run_fails(tmp_path):
    write_run(tmp_path, POINTS[0], 1000.0)
    (tmp_path / "trim" / "spec" / "trim" / table.name(*POINTS[0]) / "command.log").unlink()
    with pytest.raises(ValueError):
        table.trim_table(tmp_path, POINTS[:1])


def test_garbled_trim_figure_fails(tmp_path):
    write_run(tmp_path, POINTS[0], 1000.0, trimmed=(18, "garbled", 0.0, 1000.0, 0.0))
    with pytest.raises((ValueError, TypeError)):
        table.trim_table(tmp_path, POINTS[:1])


# NOTE

def test_note_replaced_between_markers():
    note = f"text\n{table.BEGIN}\nold\n{table.END}\nafter\n"
    assert table.replace(note, "new") == f"text\n{table.BEGIN}\nnew\n{table.END}\nafter\n"


def test_note_without_markers_fails():
    with pytest.raises(ValueError):
        table.replace("no markers here\n", "new")


# ROW TABLES

ROW_TABLE = table.ROWS_HEADER + """
|---|---|---|---|---|---|---|---|
| BP centre frequency | at least 800, at most 1200 | 813.7 | Hz | ss_1v62_0c_high | 813.7 | 1179.7 | met on the schematic |
"""


def test_row_tables_joined_with_the_bench(tmp_path):
    for bench in ("ac", "thd"):
        (tmp_path / bench / "spec").mkdir(parents=True)
        (tmp_path / bench / "spec" / "table.md").write_text(ROW_TABLE)
    text = table.rows(tmp_path, ["ac", "thd"])
    assert text.splitlines()[0] == "| Bench " + table.ROWS_HEADER
    assert text.count("| thd | BP centre frequency |") == 1
    assert len(text.splitlines()) == 4


def test_missing_row_table_fails(tmp_path):
    (tmp_path / "ac" / "spec").mkdir(parents=True)
    (tmp_path / "ac" / "spec" / "table.md").write_text(ROW_TABLE)
    with pytest.raises(ValueError):
        table.rows(tmp_path, ["ac", "thd"])


def test_garbled_row_table_fails(tmp_path):
    (tmp_path / "ac" / "spec").mkdir(parents=True)
    (tmp_path / "ac" / "spec" / "table.md").write_text("| Name | Value |\n|---|---|\n| f0 | 1 |\n")
    with pytest.raises(ValueError):
        table.rows(tmp_path, ["ac"])


def test_bench_without_rows_says_so(tmp_path):
    (tmp_path / "core_block" / "spec").mkdir(parents=True)
    (tmp_path / "core_block" / "spec" / "table.md").write_text(table.ROWS_HEADER + "\n|---|---|---|---|---|---|---|---|\n")
    assert "| core_block | no row judges this bench |" in table.rows(tmp_path, ["core_block"])
