import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from spilda import matching

ROOT = Path(__file__).resolve().parent.parent
W, L, PITCH = 16.0, 2.0, 2.29
NETS = {"A": ("VA", "DA"), "B": ("VB", "DB")}
GATE_TRACKS = {"VA": 18.0, "VB": 19.0}
DRAIN_TRACKS = {"DA": -3.0, "DB": -4.0}


# SYNTHETIC ROWS
# one nfet row in an isolated p-well, wired like the core's: sources in li to a p-tap strip, drains and
# gates on met1 risers to met2 tracks, dummy gates tied in li to their outer columns

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("row")

    def rect(self, name, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*matching.LAYERS[name])).insert(box)

    def label(self, text, x, y):
        self.cell.shapes(self.layout.layer(*matching.LABELS["met2"])).insert(db.DText(text, db.DTrans(x, y)))

    def via(self, x, y):
        self.rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def write(self, path):
        self.layout.write(str(path))
        return path


def draw_row(path, units="ABBA", dummies=(True, True), floating_dummy=(), extra=(), drawing=None, y0=0.0):
    """A row of two-finger units on shared drains, written to path.

    extra holds (layer, unit, side) squares of metal drawn over the middle of a unit.
    """
    drawing = drawing or Drawing()
    rect = drawing.rect
    gates = [("dummy", None)] if dummies[0] else []
    for unit in units:
        gates += [("unit", unit), ("unit", unit)]
    if dummies[1]:
        gates.append(("dummy", None))
    x0 = 0.0
    x1 = x0 + len(gates) * PITCH + 0.29
    columns = [x0 + 0.145 + i * PITCH for i in range(len(gates) + 1)]
    fingers = [x0 + 0.29 + j * PITCH + L / 2 for j in range(len(gates))]
    top = y0 + W

    rect("diff", x0, y0, x1, top)
    rect("nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, top + 0.125)
    rect("dnwell", x0 - 3, y0 - 3, x1 + 3, top + 3)
    rect("tap", x0, y0 - 0.6, x1, y0 - 0.3)
    rect("psdm", x0 - 0.125, y0 - 0.725, x1 + 0.125, y0 - 0.175)
    rect("li", x0, y0 - 0.6, x1, y0 - 0.3)
    rect("licon", x0 + 0.2, y0 - 0.535, x0 + 0.37, y0 - 0.365)

    first = 1 if dummies[0] else 0
    drains = {first + 2 * k + 1: unit for k, unit in enumerate(units)}
    for i, x in enumerate(columns):
        rect("licon", x - 0.085, y0 + 0.5, x + 0.085, top - 0.5)
        if i in drains:
            y = DRAIN_TRACKS[NETS[drains[i]][1]] + y0
            rect("li", x - 0.085, y0 + 0.4, x + 0.085, top - 0.4)
            rect("mcon", x - 0.085, y0 + 0.5, x + 0.085, top - 0.5)
            rect("met1", x - 0.115, y, x + 0.115, top - 0.4)
            drawing.via(x, y)
        else:
            rect("li", x - 0.085, y0 - 0.45, x + 0.085, top - 0.4)

    for j, ((role, unit), x) in enumerate(zip(gates, fingers)):
        rect("poly", x - L / 2, y0 - 0.13, x + L / 2, top + 0.6)
        rect("licon", x - 0.085, top + 0.3, x + 0.085, top + 0.47)
        rect("li", x - 0.115, top + 0.22, x + 0.115, top + 0.55)
        if role == "unit":
            y = GATE_TRACKS[NETS[unit][0]] + y0
            rect("mcon", x - 0.085, top + 0.3, x + 0.085, top + 0.47)
            rect("met1", x - 0.16, top + 0.24, x + 0.16, y)
            drawing.via(x, y)
        elif j not in floating_dummy:
            column = columns[0] if j == 0 else columns[-1]
            rect("li", column - 0.085, top - 0.4, column + 0.085, top + 0.55)
            rect("li", min(column, x), top + 0.22, max(column, x), top + 0.55)

    for name, tracks in ((0, GATE_TRACKS), (1, DRAIN_TRACKS)):
        for net, y in tracks.items():
            ends = ([fingers[j] for j, (role, unit) in enumerate(gates) if role == "unit" and NETS[unit][0] == net]
                    if name == 0 else [x for i, x in enumerate(columns) if i in drains and NETS[drains[i]][1] == net])
            if ends:
                rect("met2", min(ends) - 0.25, y0 + y - 0.25, max(ends) + 0.25, y0 + y + 0.25)
                drawing.label(net, min(ends), y0 + y)

    for layer, unit, side in extra:
        x = columns[first + 2 * unit + 1]
        rect(layer, x - side / 2, y0 + 4, x + side / 2, y0 + 4 + side)
    return drawing.write(path) if path else drawing


def by_kind(findings, kind):
    return [finding for finding in findings if finding.kind == kind]


def run(*arguments):
    environment = os.environ | {"PYTHONPATH": str(ROOT / "python")}
    return subprocess.run([sys.executable, "-m", "spilda.matching", *map(str, arguments)], capture_output=True,
                          text=True, cwd=ROOT, env=environment)


# KNOWN ROWS

def test_symmetric_row_passes(tmp_path):
    findings = matching.check(draw_row(tmp_path / "row.gds"), rows=1)
    assert all(finding.ok for finding in findings), [finding.text for finding in findings if not finding.ok]
    groups = by_kind(findings, "group")
    assert {(group.details["gate"], group.details["drain"]) for group in groups} == {("VA", "DA"), ("VB", "DB")}
    assert all(group.details["fingers"] == 4 and group.value == 0 for group in groups)
    assert by_kind(findings, "metal")[0].details["units"] == 4
    assert by_kind(findings, "row")[0].details == {"kind": "nfet in isolated p-well", "fingers": 10, "w": W, "l": L}


def test_swapped_units_fail_the_centroid(tmp_path):
    findings = matching.check(draw_row(tmp_path / "row.gds", units="BABA"), rows=1)
    offsets = {group.details["gate"]: group for group in by_kind(findings, "group")}
    assert offsets["VA"].value == pytest.approx(PITCH, abs=1e-3)
    assert offsets["VB"].value == pytest.approx(-PITCH, abs=1e-3)
    assert not offsets["VA"].ok and not offsets["VB"].ok
    assert "off centre" in offsets["VA"].text
    assert by_kind(findings, "dummies")[0].ok and by_kind(findings, "metal")[0].ok


def test_centred_but_not_symmetric_groups_fail(tmp_path):
    findings = matching.check(draw_row(tmp_path / "row.gds", units="ABBBAAB"), rows=1)
    for group in by_kind(findings, "group"):
        assert group.value == pytest.approx(0, abs=1e-6)
        assert not group.ok and not group.details["symmetric"]


@pytest.mark.parametrize("dummies, side", [((False, True), "left"), ((True, False), "right")])
def test_missing_dummy_fails(tmp_path, dummies, side):
    findings = matching.check(draw_row(tmp_path / "row.gds", dummies=dummies), rows=1)
    dummy = by_kind(findings, "dummies")[0]
    assert not dummy.ok and dummy.details["sides"] == [side]
    assert "dummy missing" in dummy.text
    assert all(group.ok for group in by_kind(findings, "group"))


@pytest.mark.parametrize("floating, side", [((0,), "left"), ((9,), "right")])
def test_floating_dummy_gate_fails(tmp_path, floating, side):
    findings = matching.check(draw_row(tmp_path / "row.gds", floating_dummy=floating), rows=1)
    dummy = by_kind(findings, "dummies")[0]
    assert not dummy.ok and dummy.details["sides"] == [side]


@pytest.mark.parametrize("layer", ["met3", "fillobsm3"])
def test_extra_metal_over_one_unit_fails(tmp_path, layer):
    findings = matching.check(draw_row(tmp_path / "row.gds", extra=[(layer, 2, 1.0)]), rows=1)
    metal = by_kind(findings, "metal")[0]
    assert not metal.ok and "unequal metal" in metal.text
    assert metal.details["layer"] == layer
    assert metal.value == pytest.approx(1.0, abs=1e-6)
    assert all(group.ok for group in by_kind(findings, "group"))


@pytest.mark.parametrize("side, ok", [(0.2, True), (0.3, False)])
def test_metal_tolerance_is_0_05_um2(tmp_path, side, ok):
    findings = matching.check(draw_row(tmp_path / "row.gds", extra=[("met2", 1, side)]), rows=1)
    metal = by_kind(findings, "metal")[0]
    assert metal.ok is ok
    assert metal.value == pytest.approx(side * side, abs=1e-6)


@pytest.mark.parametrize("first, second", [(1.0, 1.5), (1.5, 1.0)])
def test_metal_names_the_unit_with_most(tmp_path, first, second):
    path = draw_row(tmp_path / "row.gds", extra=[("met4", 0, first), ("met4", 3, second)])
    metal = by_kind(matching.check(path, rows=1), "metal")[0]
    middle = [0.145 + (2 * unit + 2) * PITCH for unit in range(4)]
    assert metal.value == pytest.approx(max(first, second) ** 2, abs=1e-6)
    assert metal.details["most"] == pytest.approx(middle[0] if first > second else middle[3], abs=1e-3)
    assert metal.details["least"] in (pytest.approx(middle[1], abs=1e-3), pytest.approx(middle[2], abs=1e-3))


@pytest.mark.parametrize("first, second", [("met2", "met4"), ("met4", "met2")])
def test_metal_reports_the_worse_layer(tmp_path, first, second):
    path = draw_row(tmp_path / "row.gds", extra=[(first, 0, 0.5), (second, 1, 2.0)])
    metal = by_kind(matching.check(path, rows=1), "metal")[0]
    assert metal.details["layer"] == second
    assert metal.value == pytest.approx(4.0, abs=1e-6)


def test_two_rows_are_checked_apart(tmp_path):
    drawing = draw_row(None, units="ABBA")
    draw_row(tmp_path / "rows.gds", units="BABA", drawing=drawing, y0=40.0)
    findings = matching.check(tmp_path / "rows.gds", rows=2)
    rows = by_kind(findings, "row")
    assert len(rows) == 2
    upper, lower = rows[0].row, rows[1].row
    assert not all(finding.ok for finding in findings if finding.row == upper)
    assert all(finding.ok for finding in findings if finding.row == lower)


# INPUTS THAT CANNOT BE CHECKED

def test_missing_gds_fails(tmp_path):
    with pytest.raises(matching.MatchingError, match="no layout"):
        matching.check(tmp_path / "absent.gds")
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2 and "cannot check: no layout" in result.stdout


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream file")
    with pytest.raises(matching.MatchingError, match="cannot read"):
        matching.check(path)


def test_layout_without_a_row_fails(tmp_path):
    drawing = Drawing()
    drawing.rect("diff", 0, 0, 10, 4)
    drawing.rect("poly", 4, -0.2, 6, 4.2)
    path = drawing.write(tmp_path / "empty.gds")
    with pytest.raises(matching.MatchingError, match="0 matched rows"):
        matching.check(path, rows=1)
    result = run(path, "--rows", "1")
    assert result.returncode == 2 and "0 matched rows" in result.stdout


def test_wrong_row_count_fails(tmp_path):
    with pytest.raises(matching.MatchingError, match="1 matched rows .* expected 3"):
        matching.check(draw_row(tmp_path / "row.gds"))


def test_gate_that_is_not_a_rectangle_fails(tmp_path):
    drawing = draw_row(None)
    x = 0.29 + 3 * PITCH + L
    drawing.rect("poly", x - 0.1, 5.0, x + 0.1, 6.0)
    with pytest.raises(matching.MatchingError, match="not a rectangle"):
        matching.check(drawing.write(tmp_path / "row.gds"), rows=1)


def test_row_without_a_body_tap_fails(tmp_path):
    drawing = draw_row(None)
    drawing.cell.shapes(drawing.layout.layer(*matching.LAYERS["tap"])).clear()
    with pytest.raises(matching.MatchingError, match="body taps on none"):
        matching.check(drawing.write(tmp_path / "row.gds"), rows=1)


def test_command_exits_on_a_miss(tmp_path):
    passing = run(draw_row(tmp_path / "pass.gds"), "--rows", "1")
    failing = run(draw_row(tmp_path / "swap.gds", units="BABA"), "--rows", "1")
    assert passing.returncode == 0 and passing.stdout.splitlines()[-1] == "matching: 1 rows, pass"
    assert failing.returncode == 1 and "off centre by -2.290 um" in failing.stdout


# THE CORE

def test_core_layout_passes(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "layout" / "core.py"), str(tmp_path / "core.gds")], check=True)
    findings = matching.check(tmp_path / "core.gds")
    assert all(finding.ok for finding in findings), [finding.text for finding in findings if not finding.ok]
    rows = {finding.row: finding.details for finding in by_kind(findings, "row")}
    assert rows["S1"]["kind"] == rows["S2"]["kind"] == "nfet in isolated p-well"
    assert (rows["S1"]["w"], rows["S1"]["l"], rows["VDD"]["w"], rows["VDD"]["l"]) == (16, 2, 8, 4)
    groups = {name: len([group for group in by_kind(findings, "group") if group.row == name]) for name in rows}
    assert groups == {"S1": 4, "S2": 3, "VDD": 2}
