"""Writes the grid table of the note on the crossings from the runs of make crossings."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from grid import corners, name  # noqa: E402
from spilda.waves import read_figures  # noqa: E402

F0_LOW, F0_HIGH = 800.0, 1200.0
FIGURES = {"ac": ["f0_hz", "q", "bp_peak_db"], "testmode": ["itest_na", "f0_predicted_hz", "f0_error_pct"],
           "trim": ["code", "f0_test_hz", "error_test_pct", "f0_hz", "error_pct"]}
BEGIN = "<!-- grid table, written by crossings/table.py from make crossings; do not edit by hand -->"
END = "<!-- end of grid table -->"


def margin_pct(f0):
    """Distance of f0 inside its limit, as a share of the nearer limit; negative outside."""
    return 100 * min(f0 / F0_LOW - 1, 1 - f0 / F0_HIGH)


ROWS_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"


# a command bench prints its figures in its command log, a deck's post script in its post log
LOGS = {"trim": "command.log"}


def figures(runs, corner, bench):
    log = LOGS.get(bench, "post.log")
    return read_figures(Path(runs) / bench / "spec" / bench / corner / log, FIGURES[bench])


def rows(runs, benches):
    """The row tables that signoff wrote for each bench over the grid, one table with the bench named.

    A block bench whose figures no row judges gets a line that says so.
    """
    lines = ["| Bench " + ROWS_HEADER, "|---" * 9 + "|"]
    for bench in benches:
        path = Path(runs) / bench / "spec" / "table.md"
        if not path.is_file():
            raise ValueError(f"no row table for {bench} at {path}")
        body = path.read_text().splitlines()
        if not body or body[0].strip() != ROWS_HEADER:
            raise ValueError(f"{path}: the first line is not signoff's row header")
        found = [line for line in body[2:] if line.startswith("|")]
        if not found:
            found = ["| no row judges this bench | | | | | | | |"]
        lines += [f"| {bench} {line}" for line in found]
    return "\n".join(lines)


def table(runs, points):
    lines = ["| point | process | VDD | temp | R, C | f0 (Hz) | margin (%) | Q | BP peak (dB) | ITEST (nA) "
             "| f0 predicted (Hz) | prediction error (%) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    worst = None
    for process, vdd, temp, passives in points:
        corner = name(process, vdd, temp, passives)
        found = figures(runs, corner, "ac") | figures(runs, corner, "testmode")
        margin = margin_pct(found["f0_hz"])
        if worst is None or margin < worst[1]:
            worst = (corner, margin, found["f0_hz"])
        lines.append(f"| {corner} | {process} | {vdd} V | {temp} C | {passives} | {found['f0_hz']:.1f} | {margin:.2f} "
                     f"| {found['q']:.3f} | {found['bp_peak_db']:.2f} | {found['itest_na']:.1f} "
                     f"| {found['f0_predicted_hz']:.1f} | {found['f0_error_pct']:.2f} |")
    lines.append("")
    lines.append(f"Least margin: {worst[1]:.2f} % at {worst[0]} ({worst[2]:.1f} Hz).")
    return "\n".join(lines)


def trim_table(runs, points):
    """Untrimmed f0 beside the code that the tester chose and the trimmed f0, at the test condition and at the point."""
    lines = ["| point | f0 untrimmed (Hz) | code | f0 trimmed, 27 C and 1.8 V (Hz) | error (%) "
             "| f0 trimmed, at the point (Hz) | error (%) |",
             "|---|---|---|---|---|---|---|"]
    worst_test = worst_point = None
    for process, vdd, temp, passives in points:
        corner = name(process, vdd, temp, passives)
        untrimmed = figures(runs, corner, "ac")["f0_hz"]
        found = figures(runs, corner, "trim")
        if worst_test is None or found["error_test_pct"] > worst_test[1]:
            worst_test = (corner, found["error_test_pct"])
        if worst_point is None or found["error_pct"] > worst_point[1]:
            worst_point = (corner, found["error_pct"])
        lines.append(f"| {corner} | {untrimmed:.1f} | {found['code']:.0f} | {found['f0_test_hz']:.1f} "
                     f"| {found['error_test_pct']:.2f} | {found['f0_hz']:.1f} | {found['error_pct']:.2f} |")
    lines.append("")
    lines.append(f"Largest trimmed error: {worst_test[1]:.2f} % at the test condition ({worst_test[0]}'s process and "
                 f"passives), {worst_point[1]:.2f} % at the point's own supply and temperature ({worst_point[0]}).")
    return "\n".join(lines)


def replace(note, text):
    """The note with the text between its grid markers replaced; each marker must stand exactly once."""
    pattern = re.compile(re.escape(BEGIN) + r"\n.*?" + re.escape(END), re.S)
    if len(pattern.findall(note)) != 1:
        raise ValueError("the note must hold the grid markers exactly once")
    return pattern.sub(lambda _: f"{BEGIN}\n{text}\n{END}", note)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/crossings")
    parser.add_argument("--benches", default=" ".join(FIGURES))
    parser.add_argument("--note", default="doc/notes/crossings.md")
    args = parser.parse_args()
    benches = args.benches.split()
    missing = [bench for bench in FIGURES if bench not in benches]
    if missing:
        parser.error(f"the grid table needs the {', '.join(missing)} bench")
    note = Path(args.note)
    text = (table(args.runs, corners()) + "\n\nTrimmed by the tester's procedure (trim bench):\n\n"
            + trim_table(args.runs, corners()) + "\n\nEvery row over the grid, as signoff judged it:\n\n" + rows(args.runs, benches))
    note.write_text(replace(note.read_text(), text))
