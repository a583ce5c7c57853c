import argparse
import csv
import importlib.util
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from matplotlib.transforms import blended_transform_factory

from spilda import ac, bench
from spilda.waves import read_figures, read_table

ROOT = Path(__file__).resolve().parents[2]
GENERATOR = "doc/figures/plots.py"
CONFIG = ROOT / "signoff" / "spilda.toml"

CORNERS = ("tt", "slow", "fast")
OUTPUTS = ("bp", "lp", "hp")
NETLISTS = ("model", "extracted")
SWEEP_COLUMNS = ("corner", "netlist", "modulation", "thd_pct", "h2_pct", "h3_pct", "bp_na", "lp_na", "hp_na",
                 "status")
SWEEP_FIGURES = ("thd_pct", "h2_pct", "h3_pct", "bp_na", "lp_na", "hp_na")
SPEC_MODULATION = 0.5
THD_LIMIT_PCT = 1.0
F0_LIMITS_HZ = (800.0, 1200.0)
STATES_LIMIT_MS = 5.0
SUPPLY_COLUMNS = ("frequency_hz", "rejection_db")
SUPPLY_ROW = "supply_rejection"
FIGURES = ("responses", "thd", "temperature", "samples", "startup", "supply")

# signoff heads the layout's netlist in cells.spice with this line
EXTRACTED_MARK = "* core, extracted by Magic"

SIZE = (6.0, 3.5)   # inches
DPI = 100
MAX_BYTES = 150_000
CORNER_COLORS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
CORNER_STYLES = {"tt": "-", "slow": "--", "fast": ":"}
OUTPUT_COLORS = {"bp": "tab:red", "lp": "tab:blue", "hp": "tab:green"}

matplotlib.rcParams.update({"font.size": 7.5, "axes.titlesize": 8, "legend.fontsize": 6.5,
                            "axes.grid": True, "grid.linewidth": 0.4, "grid.alpha": 0.5})


def _startup_bench():
    spec = importlib.util.spec_from_file_location("startup_bench", ROOT / "benches" / "startup.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


startup = _startup_bench()


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def _read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error


# RUN FOLDERS

def read_run(folder):
    """Supply and temperature of a signoff run, from its deck, after checking that the core was extracted."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"{folder}: no such run folder (run make plots)")
    if EXTRACTED_MARK not in _read_text(folder / "cells.spice"):
        raise ValueError(f"{folder}: the core was not extracted ({EXTRACTED_MARK!r} is not in cells.spice)")

    deck = _read_text(folder / "run.sp")
    patterns = {"vdd": r"^\.param\s+vdd\s*=\s*(\S+)", "temp": r"^\.temp\s+(\S+)",
                "temp_c": r"^\.param\s+temp_c\s*=\s*(\S+)"}
    conditions = {}
    for name, pattern in patterns.items():
        match = re.search(pattern, deck, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise ValueError(f"{folder / 'run.sp'}: no {name}")
        try:
            conditions[name] = float(match[1])
        except ValueError:
            raise ValueError(f"{folder / 'run.sp'}: {name} is {match[1]!r}") from None
    if conditions["temp"] != conditions["temp_c"]:
        raise ValueError(f"{folder}: temp_c = {conditions['temp_c']:g} but the simulator runs at {conditions['temp']:g} C")
    return conditions


def corner_folders(runs, name):
    """The run folders of bench `name` at each of CORNERS under `runs` (a --out folder of signoff sim)."""
    return {corner: Path(runs) / "spec" / name / corner for corner in CORNERS}


def sample_folders(runs, count):
    """The folders tt_sample_1 to tt_sample_COUNT of the ac bench, in order; any other set fails."""
    base = Path(runs) / "spec" / "ac"
    found = {}
    for folder in base.glob("tt_sample_*"):
        match = re.fullmatch(r"tt_sample_(\d+)", folder.name)
        if match and folder.is_dir():
            found[int(match[1])] = folder
    expected = set(range(1, count + 1))
    if set(found) != expected:
        missing = sorted(expected - set(found))
        extra = sorted(set(found) - expected)
        words = [f"missing {', '.join(map(str, missing))}"] * bool(missing) + [f"extra {', '.join(map(str, extra))}"] * bool(extra)
        raise ValueError(f"{base}: expected mismatch samples 1 to {count}, {' and '.join(words)}")
    return [found[number] for number in sorted(found)]


def temperature_folder(runs, temperature):
    """The one ac run under RUNS/temperature/T, checked to run at T with temp_c = T."""
    base = Path(runs) / "temperature" / temperature / "spec" / "ac"
    folders = [folder for folder in base.glob("*") if folder.is_dir()] if base.is_dir() else []
    if len(folders) != 1:
        raise ValueError(f"{base}: expected one ac run at {temperature} C, found {len(folders)}")
    conditions = read_run(folders[0])
    if conditions["temp"] != float(temperature):
        raise ValueError(f"{folders[0]}: runs at {conditions['temp']:g} C, expected {temperature} C")
    return folders[0]


# AC AND START-UP RESULTS

def read_responses(folder):
    """Frequency and the BP, LP and HP responses of an ac run, taken into the channel (the outputs sink)."""
    path = Path(folder) / "ac.txt"
    table = read_table(path)
    names = ["frequency", *(f"i(v.xh.v{output})" for output in OUTPUTS)]
    missing = [name for name in names if name not in table]
    if missing:
        raise ValueError(f"{path}: no vector {', '.join(missing)}")
    return table["frequency"].real, {output: -table[f"i(v.xh.v{output})"] for output in OUTPUTS}


def read_f0(folder):
    """BP centre frequency of an ac run, checked against the f0 its bench printed."""
    freq, responses = read_responses(folder)
    try:
        f0 = ac.bandpass(freq, responses["bp"])["f0_hz"]
    except ValueError as error:
        raise ValueError(f"{Path(folder) / 'ac.txt'}: {error}") from None
    printed = read_figures(Path(folder) / "post.log", ["f0_hz"])["f0_hz"]
    if abs(f0 - printed) > 1e-4 * printed:
        raise ValueError(f"{folder}: f0 is {f0:.6g} Hz from ac.txt but {printed:.6g} Hz in post.log")
    return f0


def read_startup(folder):
    """I_P and both states of a startup run, from the end of the supply ramp on."""
    path = Path(folder) / "startup.txt"
    table = read_table(path)
    resistor = f"v({bench.PTAT_RESISTOR_NODE})"
    probe = f"i({bench.PROBE_SOURCE})"
    missing = [name for name in ("time", startup.SUPPLY, resistor, probe, *startup.STATES) if name not in table]
    if missing:
        raise ValueError(f"{path}: no vector {', '.join(missing)}")

    time = table["time"]
    try:
        start = startup.ramp_end(time, table[startup.SUPPLY])
        current, _ = bench.ptat_current(table[resistor], table[probe][-1])
    except (RuntimeError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    after = time >= start
    bp, lp = (table[name][after] for name in startup.STATES)
    return {"time": time[after] - start, "ptat": current[after], "vbp": bp, "vlp": lp}


def read_supply(folder):
    """The input-referred supply transfer of a supply run, and f0 and the rejection there as its bench printed them."""
    path = Path(folder) / "supply_rejection.csv"
    rows = [fields for fields in csv.reader(_read_text(path).splitlines()) if fields]
    if not rows:
        raise ValueError(f"{path} is empty")
    if tuple(name.strip() for name in rows[0]) != SUPPLY_COLUMNS:
        raise ValueError(f"{path}: the columns are {','.join(rows[0])}, expected {','.join(SUPPLY_COLUMNS)}")
    values = []
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(SUPPLY_COLUMNS):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(SUPPLY_COLUMNS)}")
        values.append([_sweep_number(field, name, f"{path}:{number}") for field, name in zip(fields, SUPPLY_COLUMNS)])
    if len(values) < 3:
        raise ValueError(f"{path}: {len(values)} rows, too few for a curve")
    freq, level = np.array(values).T
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError(f"{path}: the frequencies are not positive and increasing")

    try:
        figures = read_figures(Path(folder) / "post.log", ["f0_hz", "supply_rejection_db"])
    except ValueError as error:
        raise ValueError(f"{folder}: {error}") from None
    if not freq[0] <= figures["f0_hz"] <= freq[-1]:
        raise ValueError(f"{folder}: f0 = {figures['f0_hz']:.6g} Hz lies outside the curve")
    return freq, level, figures


def row_bound(name, bound, config=CONFIG):
    """A bound of a row of the sign-off configuration."""
    try:
        rows = tomllib.loads(_read_text(config)).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{config}: {error}") from None
    found = [row for row in rows if row.get("name") == name]
    if len(found) != 1 or bound not in found[0]:
        raise ValueError(f"{config}: no row {name} with a {bound}")
    return float(found[0][bound])


# THD SWEEP

def _sweep_number(text, name, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: {name} is {text!r}, not a number") from None
    if not np.isfinite(value):
        raise ValueError(f"{where}: {name} is {text!r}")
    return value


def read_sweep(path):
    """Rows of the THD sweep CSV as dicts.

    Lines starting with # are comments. A row whose status is not "ok" keeps its corner, netlist,
    modulation and status (the reason) and no figures. Any other defect fails with the file and line.
    """
    text = _read_text(path)

    # comment lines are blanked, not removed, so that line numbers hold
    lines = ["" if line.lstrip().startswith("#") else line for line in text.splitlines()]
    reader = csv.reader(lines)
    header = []
    for fields in reader:
        header = [name.strip() for name in fields]
        if any(header):
            break
    if not any(header):
        raise ValueError(f"{path} is empty")
    if tuple(header) != SWEEP_COLUMNS:
        missing = [name for name in SWEEP_COLUMNS if name not in header]
        extra = [name for name in header if name not in SWEEP_COLUMNS]
        detail = "".join([f", missing {', '.join(missing)}" * bool(missing), f", unknown {', '.join(extra)}" * bool(extra)])
        raise ValueError(f"{path}: the columns are {','.join(header)}, expected {','.join(SWEEP_COLUMNS)}{detail}")

    rows = []
    seen = set()
    for fields in reader:
        where = f"{path}:{reader.line_num}"
        if not any(field.strip() for field in fields):
            continue
        if len(fields) != len(SWEEP_COLUMNS):
            raise ValueError(f"{where}: {len(fields)} fields, the header names {len(SWEEP_COLUMNS)}")
        record = dict(zip(SWEEP_COLUMNS, (field.strip() for field in fields)))
        if record["corner"] not in CORNERS:
            raise ValueError(f"{where}: corner {record['corner']!r}, expected one of {', '.join(CORNERS)}")
        if record["netlist"] not in NETLISTS:
            raise ValueError(f"{where}: netlist {record['netlist']!r}, expected model or extracted")
        modulation = _sweep_number(record["modulation"], "modulation", where)
        if not 0 < modulation <= 1:
            raise ValueError(f"{where}: modulation {modulation:g} is outside 0 to 1")
        if not record["status"]:
            raise ValueError(f"{where}: no status")
        key = (record["corner"], record["netlist"], modulation)
        if key in seen:
            raise ValueError(f"{where}: {record['corner']} {record['netlist']} at m = {modulation:g} is given twice")
        seen.add(key)

        row = {"corner": record["corner"], "netlist": record["netlist"], "modulation": modulation,
               "status": record["status"]}
        if record["status"] == "ok":
            for name in SWEEP_FIGURES:
                row[name] = _sweep_number(record[name], name, where)
                if row[name] < 0:
                    raise ValueError(f"{where}: {name} is negative")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path} has a header but no rows")
    return rows


def check_sweep(rows, path):
    """Fail unless every corner has model rows and an extracted row at SPEC_MODULATION."""
    for corner in CORNERS:
        if not any(row["corner"] == corner and row["netlist"] == "model" for row in rows):
            raise ValueError(f"{path}: no model rows at {corner}")
        if not any(row["corner"] == corner and row["netlist"] == "extracted" and row["modulation"] == SPEC_MODULATION
                   for row in rows):
            raise ValueError(f"{path}: no extracted row at {corner}, m = {SPEC_MODULATION:g}")


# DRAWING

def conditions_label(corner, conditions):
    return f"{corner} ({conditions['vdd']:g} V, {conditions['temp']:g} °C)"


def new_figure(columns=1):
    figure = Figure(figsize=SIZE, dpi=DPI, layout="constrained")
    FigureCanvasAgg(figure)
    return figure, figure.subplots(1, columns)


def save(figure, path, inputs):
    figure.savefig(path, dpi=DPI, metadata={"Software": GENERATOR,
                                            "Description": f"Generated by {GENERATOR} from {inputs}"})
    size = Path(path).stat().st_size
    if size > MAX_BYTES:
        raise ValueError(f"{path} is {size} bytes, more than {MAX_BYTES}")
    print(f"wrote {shown(path)} ({size // 1000} kB)")


def draw_responses(results, path, source):
    figure, axes = new_figure()
    for corner, (conditions, freq, responses) in results.items():
        for output in OUTPUTS:
            axes.semilogx(freq, 20 * np.log10(np.abs(responses[output])), color=OUTPUT_COLORS[output],
                          linestyle=CORNER_STYLES[corner], linewidth=1)
    freq = results["tt"][1]
    axes.set_xlim(freq[0], freq[-1])
    axes.set_ylim(-70, 15)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain, output over input current (dB)")
    axes.set_title("BP, LP and HP responses, ac bench, extracted core, tt, slow and fast")

    outputs = [Line2D([], [], color=OUTPUT_COLORS[output], linewidth=1, label=output.upper()) for output in OUTPUTS]
    corners = [Line2D([], [], color="black", linestyle=CORNER_STYLES[corner], linewidth=1,
                      label=conditions_label(corner, results[corner][0])) for corner in results]
    legend = axes.legend(handles=outputs, loc="lower left")
    axes.add_artist(legend)
    axes.legend(handles=corners, loc="lower right")
    save(figure, path, source)


def draw_thd(rows, path, source):
    figure, axes = new_figure()
    good = [row for row in rows if row["status"] == "ok"]
    logarithmic = bool(good) and all(row["thd_pct"] > 0 for row in good)
    bottom = blended_transform_factory(axes.transData, axes.transAxes)

    for corner in CORNERS:
        color = CORNER_COLORS[corner]
        model = sorted((row for row in good if row["corner"] == corner and row["netlist"] == "model"),
                       key=lambda row: row["modulation"])
        axes.plot([row["modulation"] for row in model], [row["thd_pct"] for row in model], color=color,
                  linewidth=1, marker=".", markersize=4)
        extracted = [row for row in good if row["corner"] == corner and row["netlist"] == "extracted"]
        axes.plot([row["modulation"] for row in extracted], [row["thd_pct"] for row in extracted], linestyle="none",
                  marker="o", markersize=6, markerfacecolor="none", markeredgecolor=color, markeredgewidth=1.2)

    # rows without a value sit on the x axis, each listed below the plot
    failed = [row for row in rows if row["status"] != "ok"]
    for row in failed:
        axes.plot(row["modulation"], 0.03, transform=bottom, linestyle="none", marker="x", markersize=6,
                  color=CORNER_COLORS[row["corner"]], clip_on=False)
    axes.axhline(THD_LIMIT_PCT, color="tab:red", linestyle="--", linewidth=0.8)

    if logarithmic:
        axes.set_yscale("log")
    axes.set_xlim(0, 1)
    axes.set_xlabel("modulation index m")
    axes.set_ylabel("THD at the BP output (%)")
    axes.set_title(f"THD at f0 against modulation index, model sweep and thd bench (extracted core)\n"
                   f"tt, slow and fast, from {source}")

    handles = [Line2D([], [], color=CORNER_COLORS[corner], linewidth=1, label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="gray", linewidth=1, marker=".", markersize=4, label="model"),
                Line2D([], [], color="gray", linestyle="none", marker="o", markerfacecolor="none",
                       label="extracted core"),
                Line2D([], [], color="tab:red", linestyle="--", linewidth=0.8, label=f"limit at m = {SPEC_MODULATION:g}")]
    if failed:
        handles.append(Line2D([], [], color="gray", linestyle="none", marker="x", label="no value (below)"))
        notes = [f"{row['corner']} {row['netlist']} m = {row['modulation']:g}: {row['status']}" for row in failed]
        figure.text(0.01, 0.005, "No value: " + "; ".join(notes), fontsize=6, va="bottom", wrap=True)
        figure.get_layout_engine().set(rect=(0, 0.06, 1, 0.94))
    axes.legend(handles=handles, loc="upper left", ncols=2)
    save(figure, path, source)


def draw_temperature(points, path, source):
    temperatures = np.array([temperature for temperature, _ in points])
    f0 = np.array([value for _, value in points])
    spread = 100 * (f0.max() - f0.min()) / f0.mean()

    figure, axes = new_figure()
    axes.plot(temperatures, f0, color="tab:blue", linewidth=1, marker="o", markersize=4)
    axes.ticklabel_format(axis="y", useOffset=False, style="plain")
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("f0 (Hz)")
    axes.set_title(f"f0 against temperature, ac bench, extracted core, tt process at 1.8 V\n"
                   f"PTAT resistor coefficient at temp_c, {f0.min():.1f} Hz to {f0.max():.1f} Hz "
                   f"(spread {spread:.2f} % of the mean)")
    save(figure, path, source)


def draw_samples(f0, path, source):
    f0 = np.asarray(f0)
    mean = f0.mean()
    ratio = f0.std(ddof=1) / mean
    numbers = np.arange(1, len(f0) + 1)

    figure, axes = new_figure()
    axes.plot(numbers, f0, linestyle="none", marker="o", markersize=4, color="tab:blue", label="sample")
    axes.axhline(mean, color="tab:blue", linewidth=1, label=f"mean {mean:.1f} Hz")
    for limit in F0_LIMITS_HZ:
        axes.axhline(limit, color="tab:red", linestyle="--", linewidth=0.8)
    axes.plot([], [], color="tab:red", linestyle="--", linewidth=0.8, label="limits 800 Hz and 1200 Hz")
    axes.set_xlim(0, len(f0) + 1)
    axes.set_ylim(F0_LIMITS_HZ[0] - 50, F0_LIMITS_HZ[1] + 50)
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("f0 (Hz)")
    axes.set_title(f"f0 of {len(f0)} mismatch samples, ac bench, extracted core, tt\n"
                   f"sigma/mean = {ratio:.4f} (limit 0.05), {f0.min():.1f} Hz to {f0.max():.1f} Hz")
    axes.legend(loc="upper right", ncols=3)
    save(figure, path, source)


def draw_startup(results, path, source):
    figure, (left, right) = new_figure(2)
    for corner, (conditions, waves) in results.items():
        color = CORNER_COLORS[corner]
        time_ms = waves["time"] * 1e3
        left.plot(time_ms, waves["ptat"] * 1e9, color=color, linewidth=1, label=conditions_label(corner, conditions))
        right.plot(time_ms, waves["vbp"], color=color, linewidth=2.5, alpha=0.35)
        right.plot(time_ms, waves["vlp"], color=color, linewidth=1, linestyle="--")

    for axes in (left, right):
        axes.set_xlim(0, STATES_LIMIT_MS)
        axes.set_xlabel("time after the supply ramp (ms)")
    left.set_ylabel("PTAT current I_P (nA)")
    right.set_ylabel("state voltage (V)")
    left.legend(loc="lower right")
    left.set_ylim(bottom=0)
    right.legend(handles=[Line2D([], [], color="gray", linewidth=2.5, alpha=0.35, label="VBP"),
                          Line2D([], [], color="gray", linewidth=1, linestyle="--", label="VLP")], loc="lower right")
    figure.suptitle("Start-up after the supply ramp, startup bench, extracted core, tt, slow and fast", fontsize=8)
    save(figure, path, source)


def draw_supply(results, limit_db, path, source):
    figure, axes = new_figure()
    for corner, (conditions, freq, level, figures) in results.items():
        color = CORNER_COLORS[corner]
        axes.semilogx(freq, level, color=color, linestyle=CORNER_STYLES[corner], linewidth=1,
                      label=f"{conditions_label(corner, conditions)}, {figures['supply_rejection_db']:.1f} dB "
                            f"at {figures['f0_hz']:.0f} Hz")
        axes.plot(figures["f0_hz"], figures["supply_rejection_db"], linestyle="none", marker="o", markersize=4,
                  color=color)
    axes.axhline(limit_db, color="tab:red", linestyle="--", linewidth=0.8,
                 label=f"row {SUPPLY_ROW}: at most {limit_db:g} dB at f0")
    freq = results["tt"][1]
    axes.set_xlim(freq[0], freq[-1])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred supply transfer (dB re I_O per V)")
    axes.set_title("Supply to BP output referred to the input, supply bench, extracted core\n"
                   "the input modulation index that a 1 V tone on VDD equals, dots at each corner's f0")
    axes.legend(loc="lower left")
    save(figure, path, source)


# MAIN

def read_all(args):
    """Every input of the chosen figures, read and checked before any figure is drawn."""
    runs = Path(args.runs)
    wanted = set(args.figures)
    data = {}

    if wanted & {"responses", "samples"}:
        data["responses"] = {}
        for corner, folder in corner_folders(runs / "ac", "ac").items():
            data["responses"][corner] = (read_run(folder), *read_responses(folder))
            read_f0(folder)

    if "thd" in wanted:
        data["sweep"] = read_sweep(args.sweep)
        check_sweep(data["sweep"], args.sweep)

    if "temperature" in wanted:
        data["temperature"] = []
        for temperature in args.temperatures:
            folder = temperature_folder(runs, temperature)
            data["temperature"].append((float(temperature), read_f0(folder)))
        data["temperature"].sort()

    if "samples" in wanted:
        typical = data["responses"]["tt"][0]
        data["samples"] = []
        for folder in sample_folders(runs / "samples", args.samples):
            if read_run(folder) != typical:
                raise ValueError(f"{folder}: does not run at the conditions of tt")
            data["samples"].append(read_f0(folder))

    if "startup" in wanted:
        data["startup"] = {corner: (read_run(folder), read_startup(folder))
                           for corner, folder in corner_folders(runs / "startup", "startup").items()}

    if "supply" in wanted:
        supply = runs / "supply" if args.supply is None else Path(args.supply)
        data["supply"] = {corner: (read_run(folder), *read_supply(folder))
                          for corner, folder in corner_folders(supply, "supply").items()}
        data["supply_limit"] = row_bound(SUPPLY_ROW, "max")
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's figures from the runs of make plots.")
    parser.add_argument("--runs", default=ROOT / "build" / "plots", help="the folder of make plots' signoff runs")
    parser.add_argument("--sweep", default=ROOT / "model" / "sweep.csv", help="the THD sweep CSV")
    parser.add_argument("--samples", type=int, default=30, help="mismatch samples of the ac bench")
    parser.add_argument("--temperatures", nargs="+", default=["0", "10", "20", "27", "40", "50", "60", "70"])
    parser.add_argument("--supply", help="the --out folder of `signoff sim CONFIG supply --corner tt,slow,fast`, "
                                         "whose runs are SUPPLY/spec/supply/CORNER (default: RUNS/supply)")
    parser.add_argument("--figures", nargs="+", choices=FIGURES, default=list(FIGURES),
                        help="draw only these (default: all)")
    parser.add_argument("--out", default=ROOT / "doc" / "figures")
    args = parser.parse_args(argv)

    try:
        data = read_all(args)
        out = Path(args.out)
        runs = shown(args.runs)
        wanted = set(args.figures)
        if "responses" in wanted:
            draw_responses(data["responses"], out / "responses.png", f"{runs}/ac")
        if "thd" in wanted:
            draw_thd(data["sweep"], out / "thd_modulation.png", shown(args.sweep))
        if "temperature" in wanted:
            draw_temperature(data["temperature"], out / "f0_temperature.png", f"{runs}/temperature")
        if "samples" in wanted:
            draw_samples(data["samples"], out / "f0_samples.png", f"{runs}/samples")
        if "startup" in wanted:
            draw_startup(data["startup"], out / "startup.png", f"{runs}/startup")
        if "supply" in wanted:
            supply = shown(args.supply) if args.supply else f"{runs}/supply"
            draw_supply(data["supply"], data["supply_limit"], out / "supply_rejection.png", supply)
    except ValueError as error:
        sys.exit(f"plots.py: {error}")


if __name__ == "__main__":
    main()
