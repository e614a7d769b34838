#!/usr/bin/env python3
"""Share of the pull-down's slow-to-fast threshold spread that the well bias cancels."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.sweeps import SPICEINIT, read_figure  # noqa: E402

SUPPLY = 1.4
TEMPERATURE = 27
DRAIN_VOLTS = 0.05
WIDTH_UM = 1.0
LENGTH_UM = 0.15
CURRENT_PER_SQUARE = 100e-9         # threshold at 100 nA x W/L, 667 nA for the pull-down
GATE_STEP = 0.001
# The kit names the PMOS first, so fs holds the slow NMOS and sf the fast NMOS.
SLOW_NMOS = "fs"
FAST_NMOS = "sf"
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]


def kit_header(process, pdk_root=None, pdk=None):
    """The combined models' .lib section of one corner, its includes made absolute."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ValueError("PDK_ROOT is not set")
    pdk = pdk or os.environ.get("PDK", "sky130A")
    combined = Path(pdk_root) / pdk / "libs.tech" / "combined"
    library = combined / "sky130.lib.spice"
    if not library.is_file():
        raise FileNotFoundError(f"kit models not found: {library}")
    match = re.search(rf"^\.lib {process}\s*\n(.*?)^\.endl {process}\s*$", library.read_text(), re.M | re.S)
    if not match:
        raise ValueError(f"{library} has no .lib {process} section")
    lines = []
    for line in match.group(1).splitlines():
        include = re.match(r"^\.include\s+(\S+)", line)
        if include:
            line = f".include {combined / include.group(1)}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def threshold(gate_volts, drain_amps, criterion):
    """Gate voltage at which the drain current first reaches the criterion, log-interpolated."""
    if len(gate_volts) != len(drain_amps) or len(gate_volts) < 2:
        raise ValueError("threshold needs two or more gate and current points of equal count")
    for volts, amps in zip(gate_volts, drain_amps):
        if not (math.isfinite(volts) and math.isfinite(amps)):
            raise ValueError("threshold: a point is not a number")
    if any(later <= earlier for earlier, later in zip(gate_volts, gate_volts[1:])):
        raise ValueError("threshold: gate voltages must rise")
    if drain_amps[0] >= criterion:
        raise ValueError("threshold: current is above the criterion at the first gate voltage")
    for index in range(1, len(gate_volts)):
        if drain_amps[index] >= criterion:
            low, high = drain_amps[index - 1], drain_amps[index]
            if low <= 0:
                fraction = (criterion - low) / (high - low)
            else:
                fraction = math.log(criterion / low) / math.log(high / low)
            return gate_volts[index - 1] + fraction * (gate_volts[index] - gate_volts[index - 1])
    raise ValueError("threshold: current never reaches the criterion")


def share(slow_unbiased, fast_unbiased, slow_biased, fast_biased):
    """1 - dVT biased / dVT unbiased, thresholds in one unit."""
    spread = slow_unbiased - fast_unbiased
    if spread <= 0:
        raise ValueError(f"slow threshold {slow_unbiased} is not above fast threshold {fast_unbiased}")
    return 1 - (slow_biased - fast_biased) / spread


def read_sweep(path):
    """Gate voltage and the two drain currents from a wrdata file with one scale."""
    if not Path(path).is_file():
        raise FileNotFoundError(f"sweep file missing: {path}")
    rows = Path(path).read_text().split("\n")
    gate, unbiased, biased = [], [], []
    for number, row in enumerate(rows[1:], start=2):
        if not row.strip():
            continue
        fields = row.split()
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: expected 3 columns, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {row.strip()}") from None
        gate.append(values[0])
        unbiased.append(values[1])
        biased.append(values[2])
    if not gate:
        raise ValueError(f"{path}: no sweep points")
    return gate, unbiased, biased


def deck(header, sweep_file):
    nfet = (f"sky130_fd_pr__nfet_01v8 w={WIDTH_UM} l={LENGTH_UM} "
            "as=0.29 ad=0.29 ps=2.58 pd=2.58")
    return f"""* pull-down threshold and cell read current with and without the well bias
{header}.temp {TEMPERATURE}
.include {ROOT}/cells/wellbias.spice
.include {ROOT}/netlist/pwell_load.spice
.include {ROOT}/cells/bitcell.spice

* SUPPLIES
vsupply vdd 0 {SUPPLY}
vgenerator vdd_generator 0 {SUPPLY}
venable enable 0 {SUPPLY}

* GENERATOR ON THE ARRAY WELL
xgenerator enable vpw vdd_generator 0 wellbias
xwell vpw vdd 0 pwell_load

* WELLS OF THE DEVICES UNDER TEST
* The biased well is set from the generator's operating point, so the devices do not load it.
vwell_zero well_zero 0 0
vwell_biased well_biased 0 0

* PULL-DOWNS
vgate gate 0 0
vdrain_zero drain_zero 0 {DRAIN_VOLTS}
vdrain_biased drain_biased 0 {DRAIN_VOLTS}
xpulldown_zero drain_zero gate 0 well_zero {nfet}
xpulldown_biased drain_biased gate 0 well_biased {nfet}

* READ CELLS
* WL, BL and BLB at VDD, the cell storing 0 on the BL side.
vline line 0 {SUPPLY}
vbl_zero bl_zero 0 {SUPPLY}
vbl_biased bl_biased 0 {SUPPLY}
xcell_zero bl_zero line line vdd 0 well_zero bitcell
xcell_biased bl_biased line line vdd 0 well_biased bitcell
.nodeset v(xcell_zero.q)=0 v(xcell_zero.qb)={SUPPLY} v(xcell_biased.q)=0 v(xcell_biased.qb)={SUPPLY}

.control
op
let fbb = v(vpw)
let fbb_mv = fbb * 1000
echo "fbb_settled_mv = $&fbb_mv"
alter vwell_biased dc = $&fbb
op
let read_zero = -i(vbl_zero) * 1e6
let read_biased = -i(vbl_biased) * 1e6
echo "i_read_unbiased_ua = $&read_zero"
echo "i_read_biased_ua = $&read_biased"
dc vgate 0 {SUPPLY} {GATE_STEP}
set wr_singlescale
set wr_vecnames
let unbiased = -i(vdrain_zero)
let biased = -i(vdrain_biased)
wrdata {sweep_file} unbiased biased
.endc
.end
"""


def run_process(process, folder):
    (folder / ".spiceinit").write_text(SPICEINIT)
    sweep_file = folder / f"{process}_sweep.txt"
    sweep_file.unlink(missing_ok=True)
    path = folder / f"{process}.sp"
    path.write_text(deck(kit_header(process), sweep_file))
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    (folder / f"{process}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed at {process}, see {folder / (process + '.log')}")
    names = ("fbb_settled_mv", "i_read_unbiased_ua", "i_read_biased_ua")
    figures = {name: read_figure(run.stdout, name) for name in names}
    gate, unbiased, biased = read_sweep(sweep_file)
    criterion = CURRENT_PER_SQUARE * WIDTH_UM / LENGTH_UM
    figures["vt_unbiased_mv"] = 1000 * threshold(gate, unbiased, criterion)
    figures["vt_biased_mv"] = 1000 * threshold(gate, biased, criterion)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/datasheet/share"))
    folder = Path(parser.parse_args().out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    results = {}
    for process in PROCESSES:
        try:
            results[process] = run_process(process, folder)
        except (OSError, RuntimeError, ValueError) as error:
            sys.exit(f"threshold_share: {error}")

    columns = ["fbb_settled_mv", "vt_unbiased_mv", "vt_biased_mv", "i_read_unbiased_ua", "i_read_biased_ua"]
    with open(folder / "results.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["process"] + columns)
        for process, figures in results.items():
            writer.writerow([process] + [f"{figures[name]:.3f}" for name in columns])

    slow, fast = results[SLOW_NMOS], results[FAST_NMOS]
    value = share(slow["vt_unbiased_mv"], fast["vt_unbiased_mv"], slow["vt_biased_mv"], fast["vt_biased_mv"])
    summary = [
        f"dvt_unbiased_mv = {slow['vt_unbiased_mv'] - fast['vt_unbiased_mv']:.2f}",
        f"dvt_biased_mv = {slow['vt_biased_mv'] - fast['vt_biased_mv']:.2f}",
        f"share = {value:.4f}",
    ]
    (folder / "share.txt").write_text("\n".join(summary) + "\n")
    print("\n".join(summary))


if __name__ == "__main__":
    main()
