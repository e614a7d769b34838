#!/usr/bin/env python3
"""The datasheet's rows and curves from a signoff run and the datasheet runs."""

import argparse
import csv
import math
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.sweeps import SimulationError, read_figure  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
PROCESS_NAMES = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf (fast NMOS)", "fs": "fs (slow NMOS)"}
BUTTERFLY_HEADER = ["vin_v", "out_q_v", "out_qb_v", "model_out_q_v", "model_out_qb_v"]
MARGINS_HEADER = ["read_margin_mv", "write_margin_mv", "weight"]
SHARE_COLUMNS = ["process", "fbb_settled_mv", "vt_unbiased_mv", "vt_biased_mv", "i_read_unbiased_ua", "i_read_biased_ua"]
FIGURE_SIZE = (6.0, 4.0)
FIGURE_DPI = 100
NOT_RUN = "not run"


class MissingInput(Exception):
    pass


# RUN FOLDERS
def parse_run_name(name):
    """Corner, temperature, supply and sample of a run folder such as ss_temp_0_vdd_1.4_sample_3."""
    parts = name.split("_")
    if not parts[0] or len(parts) % 2 == 0:
        raise ValueError(f"run folder name not understood: {name}")
    run = {"corner": parts[0], "temp": None, "vdd": None, "sample": None}
    for key, value in zip(parts[1::2], parts[2::2]):
        if key not in ("temp", "vdd", "sample"):
            raise ValueError(f"run folder name not understood: {name}")
        try:
            run[key] = int(value) if key == "sample" else float(value)
        except ValueError:
            raise ValueError(f"run folder name not understood: {name}") from None
    return run


def run_log(folder):
    """A deck's run.log, or a command bench's command.log."""
    for name in ("run.log", "command.log"):
        if (Path(folder) / name).is_file():
            return Path(folder) / name
    raise MissingInput(f"run log missing: {Path(folder) / 'run.log'}")


def bench_figures(spec, bench, figure, samples=None):
    """Every run of a bench with the figure its log printed. samples: True, False or None for both."""
    folder = Path(spec) / bench
    if not folder.is_dir():
        raise MissingInput(f"no runs of {bench} in {spec}")
    runs = []
    for path in sorted(folder.iterdir()):
        if not path.is_dir():
            continue
        run = parse_run_name(path.name)
        if samples is not None and (run["sample"] is not None) != samples:
            continue
        log = run_log(path)
        try:
            run["value"] = read_figure(log.read_text(errors="replace"), figure)
        except SimulationError as error:
            raise ValueError(f"{log}: {error}") from None
        run["folder"] = path
        runs.append(run)
    if not runs:
        raise MissingInput(f"no runs of {bench} that print {figure} in {spec}")
    return runs


def point(run):
    return (run["corner"], run["temp"], run["vdd"])


def group(runs):
    points = {}
    for run in runs:
        points.setdefault(point(run), []).append(run["value"])
    return points


def lowest_mean(points):
    """The point whose values have the lowest mean."""
    if not points:
        raise ValueError("no points to compare")
    return min(points, key=lambda key: statistics.fmean(points[key]))


def describe(key):
    corner, temp, vdd = key
    words = [PROCESS_NAMES.get(corner, corner)]
    if vdd is not None:
        words.append(f"{vdd:g} V")
    if temp is not None:
        words.append(f"{temp:g} C")
    return ", ".join(words)


def read_csv(path, header):
    """Rows of a CSV file as floats, its header checked exactly."""
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"missing: {path}")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [field.strip() for field in rows[0]] != header:
        raise ValueError(f"{path}: header is not {','.join(header)}")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(header):
            raise ValueError(f"{path}:{number}: expected {len(header)} fields, found {len(row)}")
        try:
            numbers = [float(field) for field in row]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {','.join(row)}") from None
        if not all(math.isfinite(value) for value in numbers):
            raise ValueError(f"{path}:{number}: not finite in {','.join(row)}")
        values.append(numbers)
    if not values:
        raise ValueError(f"{path}: no data rows")
    return values


def read_share(path):
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"missing: {path} (make datasheet runs scripts/threshold_share.py)")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != SHARE_COLUMNS:
            raise ValueError(f"{path}: header is not {','.join(SHARE_COLUMNS)}")
        rows = {}
        for row in reader:
            try:
                rows[row["process"]] = {name: float(row[name]) for name in SHARE_COLUMNS[1:]}
            except (TypeError, ValueError):
                raise ValueError(f"{path}: row {row} is garbled") from None
    missing = [corner for corner in CORNERS if corner not in rows]
    if missing:
        raise ValueError(f"{path}: no row for {', '.join(missing)}")
    return rows


def commit(tree):
    run = subprocess.run(["git", "-C", str(tree), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if run.returncode != 0:
        return "an unknown commit"
    return f"commit {run.stdout.strip()}"


# CURVES
def new_axes():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=FIGURE_DPI)
    axes.grid(True, color="#dddddd", linewidth=0.6)
    return figure, axes


def save(figure, path):
    import matplotlib.pyplot as plt
    figure.tight_layout()
    figure.savefig(path, dpi=FIGURE_DPI, metadata={"Software": None})
    plt.close(figure)


def plot_butterfly(rows, title, path):
    figure, axes = new_axes()
    vin = [row[0] for row in rows]
    axes.plot(vin, [row[1] for row in rows], color="C0", label="transistors")
    axes.plot([row[2] for row in rows], vin, color="C0")
    axes.plot(vin, [row[3] for row in rows], color="C1", linestyle="--", label="model")
    axes.plot([row[4] for row in rows], vin, color="C1", linestyle="--")
    axes.set_xlabel("V(QB) (V)")
    axes.set_ylabel("V(Q) (V)")
    axes.set_aspect("equal", adjustable="datalim")
    axes.set_title(title, fontsize=10)
    axes.legend(loc="upper right", fontsize=8)
    save(figure, path)


def plot_read_margin(samples, draws, title, path):
    figure, axes = new_axes()
    axes.hist(samples, bins=12, density=True, color="C0", alpha=0.6, label=f"transistors, {len(samples)} samples")
    if draws:
        axes.hist([row[0] for row in draws], bins=40, weights=[row[2] for row in draws], density=True,
                  histtype="step", color="C1", linewidth=1.4, label=f"model, {len(draws)} draws")
    mean, sigma = spread(samples)
    axes.axvline(mean - 4 * sigma, color="C3", linestyle=":", label=f"mean - 4 sigma, {mean - 4 * sigma:.0f} mV")
    axes.set_xlabel("read static noise margin (mV)")
    axes.set_ylabel("density (1/mV)")
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=8)
    save(figure, path)


def plot_offset(points, limit, path):
    figure, axes = new_axes()
    values = [value for key in points for value in points[key]]
    width = max([limit] + [abs(value) for value in values])
    bins = [width * (step / 10 - 1) for step in range(21)]
    keys = sorted(points, key=lambda key: CORNERS.index(key[0]))
    axes.hist([points[key] for key in keys], bins=bins, stacked=True, color=[f"C{index}" for index in range(len(keys))],
              label=[f"{PROCESS_NAMES[key[0]]}, {len(points[key])}" for key in keys])
    for bound in (-limit, limit):
        axes.axvline(bound, color="C3", linestyle=":")
    axes.set_xlabel("sense-amplifier input offset (mV)")
    axes.set_ylabel("samples, stacked by corner")
    axes.set_title("Sense-amplifier offset at 1.4 V", fontsize=10)
    axes.legend(fontsize=8)
    save(figure, path)


def plot_well_bias(runs, compensation, path):
    figure, axes = new_axes()
    styles = {(1.4, 0.0): ("C0", "o"), (1.4, 70.0): ("C3", "o"), (1.95, 0.0): ("C0", "s"), (1.95, 70.0): ("C3", "s")}
    for (vdd, temp), (colour, marker) in styles.items():
        chosen = sorted((run for run in runs if run["vdd"] == vdd and run["temp"] == temp),
                        key=lambda run: CORNERS.index(run["corner"]))
        if not chosen:
            continue
        axes.plot([CORNERS.index(run["corner"]) for run in chosen], [run["value"] for run in chosen],
                  color=colour, marker=marker, linestyle="-" if vdd == 1.4 else "--",
                  label=f"{vdd:g} V, {temp:g} C")
    if compensation:
        axes.plot([CORNERS.index(corner) for corner in compensation], list(compensation.values()),
                  color="k", marker="x", linestyle="none", label="1.4 V, 27 C, nominal R")
    values = [run["value"] for run in runs] + list(compensation.values())
    span = max(values) - min(values) or 1.0
    axes.set_ylim(min(values) - 0.05 * span, max(values) + 0.4 * span)     # room for the legend
    axes.set_xticks(range(len(CORNERS)), [PROCESS_NAMES[corner] for corner in CORNERS], fontsize=8)
    axes.set_ylabel("settled well bias (mV)")
    axes.set_title("Settled well bias against process corner and temperature", fontsize=10)
    axes.legend(fontsize=8, ncol=2)
    save(figure, path)


def plot_access(points, limit, path):
    figure, axes = new_axes()
    supplies = sorted(points)
    axes.plot(supplies, [points[vdd]["t_access_ns"] for vdd in supplies], marker="o", color="C0",
              label="access, CLK to Q")
    axes.plot(supplies, [points[vdd]["t_sae_ns"] for vdd in supplies], marker="s", color="C2",
              label="earliest correct SAE after CLK")
    axes.plot([1.4], [limit], marker="v", color="C3", linestyle="none", label=f"{limit:g} ns at 1.4 V")
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("time (ns)")
    axes.set_title("Read access at ss, 0 C", fontsize=10)
    axes.legend(fontsize=8)
    save(figure, path)


def plot_read_current(rows, path):
    figure, axes = new_axes()
    places = range(len(CORNERS))
    axes.bar([place - 0.2 for place in places], [rows[corner]["i_read_unbiased_ua"] for corner in CORNERS],
             width=0.4, color="C7", label="p-well at 0 V")
    axes.bar([place + 0.2 for place in places], [rows[corner]["i_read_biased_ua"] for corner in CORNERS],
             width=0.4, color="C0", label="p-well from the generator")
    axes.set_xticks(list(places), [PROCESS_NAMES[corner] for corner in CORNERS], fontsize=8)
    axes.set_ylabel("cell read current (uA)")
    axes.set_title("Bitcell read current at 1.4 V, 27 C, WL and BL at VDD", fontsize=10)
    axes.legend(fontsize=8)
    save(figure, path)


# ROWS
def load_rows(limits_files, project_files):
    """Rows and goals in file order, the specification's first."""
    rows = []
    for path, locked in [(path, True) for path in limits_files] + [(path, False) for path in project_files]:
        with open(ROOT / path, "rb") as handle:
            config = tomllib.load(handle)
        configuration = Path(path).name.split(".")[0]
        for spec in config.get("spec", []):
            rows.append({"kind": "spec", "config": configuration, "locked": locked, **spec})
        for goal in config.get("goal", []):
            rows.append({"kind": "goal", "config": configuration, "locked": locked, "name": goal["figure"], **goal})
    return rows


def table_cells(line):
    """The cells of one Markdown table line, where a cell may hold an escaped bar (\\|)."""
    cells = re.split(r"(?<!\\)\|", line.strip().strip("|"))
    return [cell.strip().replace("\\|", "|") for cell in cells]


def read_table(path):
    """Rows of a signoff table.md, keyed by their Row text."""
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"missing: {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("|")]
    if len(lines) < 2:
        raise ValueError(f"{path}: no table")
    header = table_cells(lines[0])
    needed = ["Row", "Limit", "Worst", "Unit", "Where", "Status"]
    if any(name not in header for name in needed):
        raise ValueError(f"{path}: header lacks one of {', '.join(needed)}")
    table = {}
    for line in lines[2:]:
        cells = table_cells(line)
        if len(cells) != len(header):
            raise ValueError(f"{path}: row has {len(cells)} cells, header {len(header)}: {line}")
        entry = dict(zip(header, cells))
        if entry["Row"] in table:
            raise ValueError(f"{path}: row '{entry['Row']}' appears twice")
        table[entry["Row"]] = entry
    return table


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"missing: {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: header lacks row, where, value or netlist")
        return list(reader)


def read_report(path):
    import json
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"missing: {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: {error}") from None


STATISTICS = {"mean": "mean", "sigma": "sigma", "3sigma": "mean and 3 sigma", "sigma/mean": "sigma over mean"}
SOURCES = {"model": "model", "logic_bench": "RTL in Icarus", "logic_flow": "routed, OpenROAD"}
TABLE_HEADER = ["Row", "Limit", "Figure", "Worst corner", "Source", "Bench", "Status"]


def limit_text(row, unit=""):
    unit = f" {unit}" if unit else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    else:
        text = "no bound"
    if row.get("statistic"):
        text += f", {STATISTICS.get(row['statistic'], row['statistic'])} of {row['samples']} samples"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def where_text(where):
    """'ss temp=0 vdd=1.4, mean of 40 samples' as 'ss, 1.4 V, 0 C'."""
    if not where:
        return ""
    corner, *settings = where.split(",")[0].split()
    values = dict(setting.split("=", 1) for setting in settings if "=" in setting)
    words = [corner]
    for key, unit in (("vdd", "V"), ("temp", "C")):
        if key in values:
            words.append(f"{float(values.pop(key)):g} {unit}")
    words += [f"{key} {value}" for key, value in values.items()]
    return ", ".join(words)


# Drawn blocks as a row's source names them
DRAWN = {"column": "column", "wellbias": "generator", "replica": "replica"}


def run_source(spec, bench):
    """model, the extracted blocks or the schematic, from what the bench's runs simulated.

    signoff heads each block in a run's cells.spice with "* NAME" and an extracted one with
    "* NAME, extracted by Magic". Kit cells (sky130_*) are left out of the project's schematics,
    and named once for the run when the kit's standard cells came from their own layouts.
    """
    if bench in SOURCES:
        return SOURCES[bench]
    drawn, schematics, cell_layouts = set(), set(), False
    for cells in (Path(spec) / bench).glob("*/cells.spice"):
        for name, extracted in re.findall(r"^\* (\w+)(, extracted by)?", cells.read_text(errors="replace"), re.M):
            if extracted and name in DRAWN:
                drawn.add(DRAWN[name])
            elif extracted and name.startswith("sky130_fd_sc_hd__"):
                cell_layouts = True
            elif not extracted and not name.startswith("sky130_") and name != "The":
                schematics.add(name)
    source = "extracted " + " and ".join(sorted(drawn)) if drawn else "schematic"
    if drawn and schematics:
        source += ", schematic " + " and ".join(sorted(schematics))
    if cell_layouts:
        source += ", standard cells from the kit's layouts"
    return source


def load_run(folder):
    """What a signoff run left in build/signoff/NAME."""
    spec = Path(folder) / "spec"
    report = Path(folder) / "report.json"
    return {
        "spec": spec,
        "table": read_table(spec / "table.md"),
        "values": read_values(spec / "values.csv"),
        "report": read_report(report) if report.is_file() else None,
    }


def spec_entry(row, run):
    bench = row["figure"].split(".")[0]
    entry = {"name": row["name"], "limit": limit_text(row, row.get("unit", "")), "figure": NOT_RUN,
             "where": "", "source": "", "bench": bench, "status": NOT_RUN}
    line = run["table"].get(row.get("about") or row["name"]) if run else None
    if line and line["Worst"]:
        unit = f" {line['Unit']}" if line["Unit"] else ""
        where = where_text(line["Where"])
        count = sum(1 for value in run["values"] if value["row"] == row["name"])
        if count > 1 and line.get("Least") == line.get("Greatest"):
            where = f"equal in all {count} runs"
        entry.update(figure=f"{line['Worst']}{unit}", where=where,
                     source=run_source(run["spec"], bench), status=line["Status"])
    elif line:
        entry["status"] = f"{NOT_RUN}, {line['Status']}"
    return entry


def goal_entry(goal, specs, run):
    """A goal on a formula of rows: its figure from report.json, its corners from the rows'."""
    parts = [specs[name] for name in re.findall(r"spec\.(\w+)", goal.get("value", "")) if name in specs]
    unit = parts[0].get("unit", "") if parts else ""
    entry = {"name": goal["figure"], "limit": limit_text(goal, unit), "figure": NOT_RUN, "where": "",
             "source": "", "bench": ", ".join(dict.fromkeys(part["figure"].split(".")[0] for part in parts)),
             "status": NOT_RUN}
    figure = run["report"].get("figures", {}).get(goal["figure"]) if run and run["report"] else None
    if figure is None:
        return entry
    if not isinstance(figure, (int, float)) or not math.isfinite(figure):
        raise ValueError(f"report.json: figure {goal['figure']} is not a number: {figure}")
    places, sources = [], []
    for part in parts:
        line = run["table"].get(part.get("about") or part["name"])
        if line and line["Where"]:
            label = STATISTICS.get(part.get("statistic"), part["name"])
            places.append(f"{label} at {where_text(line['Where'])}")
        sources.append(run_source(run["spec"], part["figure"].split(".")[0]))
    items = run["report"].get("checks", {}).get("goals", {}).get("items", [])
    states = [item["status"] for item in items if item["name"].split("/")[0] == goal["figure"]]
    if not states:
        status = "not judged"
    elif all(state == "pass" for state in states):
        status = "met"
    else:
        status = ", ".join(sorted(set(states)))
    entry.update(figure=f"{figure:.5g} {unit}".strip(), where="; ".join(places),
                 source=", ".join(dict.fromkeys(sources)), status=status)
    return entry


def row_entries(rows, runs):
    """The datasheet's line of every row and goal. runs: configuration name to its run, or None."""
    specs = {row["name"]: row for row in rows if row["kind"] == "spec"}
    entries = []
    for row in rows:
        run = runs.get(row["config"])
        entries.append(spec_entry(row, run) if row["kind"] == "spec" else goal_entry(row, specs, run))
    return entries


# RESTRUCTUREDTEXT
def list_table(header, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        text.append(f"   * - {cells[0]}".rstrip())
        text += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return text


def rows_rst(entries, origin):
    lines = [f".. Generated by scripts/datasheet.py from {origin}. Edit the script, not this file.", ""]
    lines += list_table(TABLE_HEADER, [[entry["name"], entry["limit"], entry["figure"], entry["where"],
                                        entry["source"], entry["bench"], entry["status"]] for entry in entries])
    return "\n".join(lines) + "\n"


def figure_rst(image, caption):
    return [f".. figure:: {image}", "   :width: 600px", "", *[f"   {line}" for line in caption], ""]


def find_run(spec, bench, key):
    """The one run of a bench at a point, without mismatch."""
    folder = Path(spec) / bench
    found = []
    if folder.is_dir():
        found = [path for path in folder.iterdir()
                 if path.is_dir() and (run := parse_run_name(path.name))["sample"] is None and point(run) == key]
    if len(found) != 1:
        raise MissingInput(f"no run of {bench} at {describe(key)} in {spec}" if not found
                           else f"{len(found)} runs of {bench} at {describe(key)} in {spec}")
    return found[0]


def spread(values):
    return statistics.fmean(values), statistics.stdev(values) if len(values) > 1 else 0.0


# CURVES FROM THE SIGNOFF RUN
def curve_butterfly(spec, worst, doc, origin):
    try:
        folder = find_run(spec, "model", worst)
    except MissingInput as error:
        raise MissingInput(f"butterfly.csv comes from the model bench, and there is {error}") from None
    rows = read_csv(folder / "butterfly.csv", BUTTERFLY_HEADER)
    plot_butterfly(rows, f"Read butterfly at {describe(worst)}", doc / "butterfly.png")
    return figure_rst("butterfly.png", [
        f"Read butterfly at {describe(worst)}, the point of lowest mean read margin in cell_mc, with",
        "nominal devices. Solid: each half-cell of the schematic bitcell in ngspice with its input",
        "forced, WL and both bitlines at VDD. Dashed: the model. From the model bench's run",
        f"{folder.name} of {origin}.",
    ])


def curve_read_margin(spec, points, worst, limit, doc, origin):
    samples = points[worst]
    draws, words = None, "The model's draws are absent from this run."
    try:
        folder = find_run(spec, "model", worst)
        if (folder / "margins.csv").is_file():
            draws = read_csv(folder / "margins.csv", MARGINS_HEADER)
            words = f"The line is the model's {len(draws)} weighted draws from its run {folder.name}."
    except MissingInput:
        pass
    mean, sigma = spread(samples)
    plot_read_margin(samples, draws, f"Read margin at {describe(worst)}", doc / "read_margin.png")
    return figure_rst("read_margin.png", [
        f"Read static noise margin of {len(samples)} fixed-seed Monte Carlo samples at {describe(worst)}",
        f"(cell_mc, schematic bitcell on the generator's bias): mean {mean:.1f} mV, sigma {sigma:.1f} mV.",
        f"The dotted line is this point's own mean less 4 sigma, against the specification's {limit:g} mV.",
        f"{words} From {origin}.",
    ])


def curve_offset(spec, limit, doc, origin):
    points = group(bench_figures(spec, "sa_offset", "offset_mv", samples=True))
    plot_offset(points, limit, doc / "sa_offset.png")
    counts = sorted({len(values) for values in points.values()})
    source = run_source(spec, "sa_offset")
    return figure_rst("sa_offset.png", [
        f"Sense-amplifier input offset, {' or '.join(map(str, counts))} fixed-seed samples at each corner",
        f"and 1.4 V (sa_offset, {source}). Dotted lines: the specification's {limit:g} mV on either side.",
        f"From {origin}.",
    ])


def curve_well_bias(spec, doc, origin):
    runs = bench_figures(spec, "wellbias", "fbb_settled_mv", samples=False)
    compensation = {}
    folders = [path for path in (Path(spec) / "compensation").glob("*") if path.is_dir()]
    if len(folders) != 1:
        raise MissingInput(f"expected one run of compensation in {spec}, found {len(folders)}")
    log = run_log(folders[0])
    text = log.read_text(errors="replace")
    for corner, name in (("ss", "slow"), ("tt", "typical"), ("ff", "fast")):
        try:
            compensation[corner] = read_figure(text, f"fbb_{name}_mv")
        except SimulationError as error:
            raise ValueError(f"{log}: {error}") from None
    plot_well_bias(runs, compensation, doc / "well_bias.png")
    return figure_rst("well_bias.png", [
        "Settled well bias (fbb_settled_mv) of the wellbias bench at each corner's own resistors,",
        "at 1.4 and 1.95 V, 0 and 70 C, and of the compensation bench at 1.4 V, 27 C with nominal",
        f"resistors (crosses). Extracted generator on the array's p-well load. From {origin}.",
    ])


# CURVES FROM THE DATASHEET RUNS
def curve_access(datasheet, limit, doc, origin):
    points = {}
    for folder in sorted(path for path in Path(datasheet).glob("access_vdd_*") if path.is_dir()):
        spec = folder / "spec"
        runs = bench_figures(spec, "access", "t_access_ns")
        if len(runs) != 1 or runs[0]["corner"] != "ss" or runs[0]["temp"] != 0:
            raise ValueError(f"{spec}: expected one access run at ss, 0 C")
        text = run_log(runs[0]["folder"]).read_text(errors="replace")
        points[runs[0]["vdd"]] = {"t_access_ns": runs[0]["value"], "t_sae_ns": read_figure(text, "t_sae_ns")}
        source = run_source(spec, "access")
    if len(points) < 2:
        raise MissingInput(f"fewer than two access runs in {datasheet} (make datasheet runs them)")
    plot_access(points, limit, doc / "access.png")
    supplies = ", ".join(f"{vdd:g}" for vdd in sorted(points))
    slowest = points[min(points)]["t_access_ns"]
    return figure_rst("access.png", [
        f"Read access time and the earliest correct SAE edge at ss, 0 C over {supplies} V (access",
        f"bench, {source}, {slowest:.2f} ns at {min(points):g} V). Each point is `signoff sim",
        "signoff/dorwell_sram.toml access --corner ss --at vdd=V --at temp=0`, run by",
        f"{origin}.",
    ])


def curve_read_current(datasheet, doc, origin):
    folder = Path(datasheet) / "share"
    rows = read_share(folder / "results.csv")
    summary = (folder / "share.txt")
    if not summary.is_file():
        raise MissingInput(f"missing: {summary}")
    text = summary.read_text()
    share = read_figure(text, "share")
    unbiased = read_figure(text, "dvt_unbiased_mv")
    biased = read_figure(text, "dvt_biased_mv")
    plot_read_current(rows, doc / "read_current.png")
    lines = figure_rst("read_current.png", [
        "Read current of one schematic bitcell (pass gate and pull-down, WL, BL and BLB at VDD) at",
        "1.4 V, 27 C and nominal resistors, with its p-well at 0 V and at the generator's settled",
        "bias on the array's p-well load. Made by scripts/threshold_share.py, run by",
        f"{origin}.",
    ])
    lines += [
        f"Between the slow-NMOS (fs) and fast-NMOS (sf) corners the pull-down's threshold spreads by",
        f"{unbiased:.1f} mV with its p-well at 0 V and by {biased:.1f} mV at the generator's bias, so the bias",
        f"cancels {100 * share:.1f} % of the spread (same run). The threshold is taken at a drain current",
        "of 100 nA x W/L (667 nA) with 50 mV across the device.",
        "",
    ]
    lines += list_table(
        ["Process", "Settled bias, mV", "VT at 0 V, mV", "VT biased, mV", "Read current at 0 V, uA", "Read current biased, uA"],
        [[PROCESS_NAMES[corner]] + [f"{rows[corner][name]:.1f}" for name in SHARE_COLUMNS[1:]] for corner in CORNERS])
    return lines + [""]


# TIMING TABLE
# Events of one read, from the CLK edge, in the self-timed and SAE_EXT modes of the access bench
TIMING_EVENTS = [
    ("row enable", "t_st_row_en_ns", "t_row_en_ns"),
    ("far wordline through VDD/2", "t_st_wl_far_ns", "t_wl_far_ns"),
    ("replica trip", "t_st_trip_ns", "t_trip_ns"),
    ("SAE pin", None, "t_sae_ns"),
    ("sense enable", "t_st_sense_ns", "t_sense_ns"),
    ("buffered sense enable (sae_b)", "t_st_sae_b_ns", "t_sae_b_ns"),
    ("Q through VDD/2", "t_self_timed_ns", "t_access_ns"),
]


def timing_rows(text):
    """The timing table's cells from one access run's log. Every event must be timed after the
    edge and Q must come last in each mode, or the log is not believed."""
    rows = []
    for mode in (1, 2):
        times = [read_figure(text, event[mode]) for event in TIMING_EVENTS if event[mode]]
        if min(times) <= 0 or max(times) != times[-1]:
            raise ValueError("access run's event times out of order")
    for name, self_timed, external in TIMING_EVENTS:
        cells = [name]
        for figure in (self_timed, external):
            cells.append(f"{read_figure(text, figure):.2f}" if figure else "")
        rows.append(cells)
    return rows


def timing_rst(rows, origin):
    lines = [f".. Generated by scripts/datasheet.py from {origin}. Edit the script, not this file.", ""]
    lines += list_table(["Event, from the CLK edge", "Self-timed, ns", "SAE_EXT, ns"], rows)
    return "\n".join(lines) + "\n"


def make_timing(datasheet, doc, problems):
    folder = Path(datasheet) / "access_vdd_1.4" / "spec"
    try:
        runs = bench_figures(folder, "access", "t_self_timed_ns")
        if len(runs) != 1 or runs[0]["corner"] != "ss" or runs[0]["temp"] != 0:
            raise ValueError(f"{folder}: expected one access run at ss, 0 C")
        rows = timing_rows(run_log(runs[0]["folder"]).read_text(errors="replace"))
    except (MissingInput, SimulationError, ValueError) as error:
        problems.append(f"timing: {error}")
        return
    origin = datasheet_origin(datasheet, "access_vdd_1.4")
    (doc / "datasheet_timing.rst").write_text(timing_rst(rows, f"the access bench at ss, 0 C, 1.4 V, {run_source(folder, 'access')}, run by {origin}"))


# MAIN
def tree_of(folder):
    run = subprocess.run(["git", "-C", str(folder), "rev-parse", "--show-toplevel"], capture_output=True, text=True)
    return Path(run.stdout.strip()) if run.returncode == 0 else None


def origin_of(folder, words):
    tree = tree_of(folder)
    place = folder.relative_to(tree) if tree and folder.is_relative_to(tree) else folder.name
    return f"{words} at {commit(tree) if tree else 'an unknown commit'} ({place})"


def datasheet_origin(datasheet, pattern="*"):
    """make datasheet's runs and the commits that they recorded."""
    commits = sorted({path.read_text().strip() for path in Path(datasheet).glob(f"{pattern}/commit")} - {""})
    words = f"commit {' and '.join(commits)}" if commits else "an unrecorded commit"
    return f"`make datasheet` at {words} (build/{Path(datasheet).name})"


def shown(error, signoff):
    """An error's text with the trees' own paths left out."""
    text = str(error)
    for tree in (tree_of(signoff), ROOT):
        if tree:
            text = text.replace(f"{tree}/", "")
    return text


def limit_of(rows, name, key):
    for row in rows:
        if row["name"] == name:
            return row[key]
    raise ValueError(f"no row {name} in the configurations")


def make_rows(rows, signoff, doc, problems):
    runs = {}
    for name in dict.fromkeys(row["config"] for row in rows):
        try:
            runs[name] = load_run(signoff / name)
        except (MissingInput, ValueError) as error:
            problems.append(f"rows: {error}")
    if len(runs) != len({row["config"] for row in rows}):
        return
    origin = origin_of(signoff, "`signoff run` of " + " and ".join(f"signoff/{name}.toml" for name in runs))
    (doc / "datasheet_rows.rst").write_text(rows_rst(row_entries(rows, runs), origin))


def make_curves(rows, signoff, datasheet, doc, problems):
    spec = signoff / "dorwell_sram" / "spec"
    origin = origin_of(signoff, "`signoff run`")
    local = datasheet_origin(datasheet)
    lines = [f".. Generated by scripts/datasheet.py from {origin} and {local}. Edit the script, not this file.", ""]
    worst, points = None, {}
    try:
        points = group(bench_figures(spec, "cell_mc", "read_snm_mv", samples=True))
        worst = lowest_mean(points)
    except (MissingInput, ValueError) as error:
        problems.append(f"read margin: {error}")
    curves = [
        ("read butterfly", lambda: curve_butterfly(spec, worst, doc, origin), worst is not None),
        ("read margin", lambda: curve_read_margin(spec, points, worst, limit_of(rows, "read_snm_m4s", "min"), doc, origin),
         worst is not None),
        ("sense-amplifier offset", lambda: curve_offset(spec, limit_of(rows, "sa_offset", "max"), doc, origin), True),
        ("well bias", lambda: curve_well_bias(spec, doc, origin), True),
        ("access time", lambda: curve_access(datasheet, limit_of(rows, "read_access", "max"), doc,
                                             datasheet_origin(datasheet, "access_vdd_*")), True),
        ("read current", lambda: curve_read_current(datasheet, doc, datasheet_origin(datasheet, "share")), True),
    ]
    for name, make, possible in curves:
        if not possible:
            lines += [f"The {name} curve was not made: cell_mc's samples are missing from {origin}.", ""]
            continue
        try:
            lines += make()
        except (MissingInput, SimulationError, ValueError) as error:
            problems.append(f"{name}: {error}")
            lines += [f"The {name} curve was not made: {shown(error, signoff)}.", ""]
    for image in doc.glob("*.png"):
        if image.stat().st_size > 100_000:
            problems.append(f"{image} is {image.stat().st_size} bytes, over 100 kB")
    (doc / "datasheet_curves.rst").write_text("\n".join(lines).rstrip() + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default="build/signoff", help="folder of the signoff run's output")
    parser.add_argument("--datasheet", default="build/datasheet", help="folder of make datasheet's runs")
    parser.add_argument("--doc", default="doc")
    arguments = parser.parse_args()
    signoff, datasheet, doc = (Path(path).resolve() for path in (arguments.signoff, arguments.datasheet, arguments.doc))

    rows = load_rows(["signoff/dorwell_sram.limits.toml", "signoff/column.limits.toml", "signoff/replica.limits.toml"],
                     ["signoff/dorwell_sram.toml", "signoff/column.toml", "signoff/replica.toml"])
    problems = []
    make_rows(rows, signoff, doc, problems)
    make_curves(rows, signoff, datasheet, doc, problems)
    make_timing(datasheet, doc, problems)
    for problem in problems:
        print(f"datasheet: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
