#!/usr/bin/env python3
"""Read power of the whole macro split by part, from a copy of a power run with each part of the
top level on its own supply."""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.sweeps import SPICEINIT, SimulationError, read_figure  # noqa: E402

# Instances of the top level by part. Every instance must be listed, so that the parts add up
# to the supply that the power bench measures.
PARTS = {
    "Xctrl": "logic",
    "Xbuf_wen": "logic",
    "Xtiming": "timing",
    "Xenable": "enables",
    "Xdec": "decoder",
    "Xarray": "columns",
    "Xbias": "generator",
}
ORDER = ["columns", "enables", "decoder", "generator", "timing", "logic"]
WINDOW = ("100n", "300n")   # the power bench's own window
STANDBY_WINDOW = ("1u", "2u")   # the standby bench's


class SplitError(RuntimeError):
    pass


def logical_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_top(deck):
    """The deck with each top-level instance's VDD pins (a standard cell's well tap too) on a net
    of its part, fed through a 0 V source."""
    lines = logical_lines(deck)
    starts = [n for n, line in enumerate(lines) if line.lower().startswith(".subckt dorwell_sram ")]
    if len(starts) != 1:
        raise SplitError(f"expected one .subckt dorwell_sram, found {len(starts)}")
    start = starts[0]
    ports = lines[start].split()[2:]
    if "VDD" not in ports:
        raise SplitError("the top level has no VDD port")
    try:
        end = next(n for n in range(start, len(lines)) if lines[n].lower().startswith(".ends"))
    except StopIteration:
        raise SplitError("the top level has no .ends") from None

    found = set()
    for n in range(start + 1, end):
        fields = lines[n].split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        if fields[0] not in PARTS:
            raise SplitError(f"instance {fields[0]} of the top level belongs to no part")
        if "VDD" not in fields:
            raise SplitError(f"instance {fields[0]} has no VDD pin")
        part = PARTS[fields[0]]
        lines[n] = " ".join(f"vdd_{part}" if field == "VDD" else field for field in fields)
        found.add(part)
    missing = [part for part in ORDER if part not in found]
    if missing:
        raise SplitError(f"no instance of {', '.join(missing)} in the top level")
    sources = [f"Vpart_{part} VDD vdd_{part} 0" for part in ORDER]
    lines[end:end] = sources
    return "\n".join(lines) + "\n"


def add_measures(deck, window=WINDOW):
    """Saves and measures for each part's source, and the figures printed after the bench's own."""
    saves = "save " + " ".join(f"i(v.xdut.vpart_{part})" for part in ORDER)
    measures = []
    for part in ORDER:
        measures += [
            f"let part_{part} = -1",
            f"meas tran part_{part} avg i(v.xdut.vpart_{part}) from={window[0]} to={window[1]}",
            f"let p_{part}_uw = v(vdd)[0] * part_{part} * 1e6",
            f'echo "p_{part}_uw = $&p_{part}_uw"',
            f"let i_{part}_ua = part_{part} * 1e6",
            f'echo "i_{part}_ua = $&i_{part}_ua"',
        ]
    lines = deck.splitlines()
    try:
        control = next(n for n, line in enumerate(lines) if line.strip().lower() == ".control")
        endc = max(n for n, line in enumerate(lines) if line.strip().lower() == ".endc")
    except (StopIteration, ValueError):
        raise SplitError("the deck has no .control section") from None
    lines[endc:endc] = measures
    lines.insert(control + 1, saves)
    return "\n".join(lines) + "\n"


def parts_from_log(log, standby=False):
    """Each part's read power, the bench's read power and its input drive, from a run's log; or
    with standby, each part's current, the bench's standby current and no drive."""
    if standby:
        figures = {part: read_figure(log, f"i_{part}_ua") for part in ORDER}
        total, inputs = read_figure(log, "i_standby_ua"), 0.0
    else:
        figures = {part: read_figure(log, f"p_{part}_uw") for part in ORDER}
        total, inputs = read_figure(log, "p_read_uw"), read_figure(log, "p_inputs_uw")
    for part, value in figures.items():
        if value < 0:
            raise SplitError(f"{part} draws {value:.3g}, less than nothing")
    return figures, total, inputs


def table(figures, total, inputs, standby=False):
    """The split as printed lines. The input drivers count with the logic, whose pins they charge."""
    rows = dict(figures)
    rows["logic"] += inputs
    digits = 3 if standby else 1
    lines = [f"{part} = {rows[part]:.{digits}f}" for part in ORDER]
    lines.append(f"sum = {sum(rows.values()):.{digits}f}")
    lines.append(f"{'i_standby_ua' if standby else 'p_read_uw'} = {total:.{digits}f}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a power or standby run (run.sp and cells.spice from signoff sim)")
    parser.add_argument("--out", default=str(ROOT / "build/power_split"))
    parser.add_argument("--standby", action="store_true", help="split a standby run's current instead")
    arguments = parser.parse_args()
    standby = arguments.standby
    run = Path(arguments.run)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    try:
        deck = add_measures(split_top((run / "run.sp").read_text()), STANDBY_WINDOW if standby else WINDOW)
        (out / "cells.spice").write_text((run / "cells.spice").read_text())
    except (OSError, SplitError) as error:
        sys.exit(f"power_split: {error}")
    (out / "run.sp").write_text(deck)
    (out / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "run.sp"], capture_output=True, text=True, cwd=out)
    (out / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"power_split: ngspice failed, see {out / 'run.log'}")
    try:
        lines = table(*parts_from_log(result.stdout, standby), standby)
    except (SimulationError, SplitError) as error:
        sys.exit(f"power_split: {error}")
    (out / "split.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
