#!/usr/bin/env python3
"""Settled well bias at slow and fast NMOS, at equal supply, temperature and resistance."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.sweeps import SPICEINIT, SimulationError, read_figure  # noqa: E402

SUPPLY = 1.4
TEMPERATURE = 27
CASES = {
    "slow": ("ss", "nom"),
    "fast": ("ff", "nom"),
    "typical": ("tt", "nom"),
    "slow_high_r": ("ss", "high"),
}

# The settled bias is a DC figure, so the capacitor corner that goes with the high
# resistor file does not bear on it.
RESISTOR_FILES = {"nom": ("nom", "res_typical__cap_typical"), "high": ("high", "res_high__cap_high")}


def swap_header(header, process, resistor):
    """The run's tt header with its process and resistor files swapped."""
    res_parameters, rescap = RESISTOR_FILES[resistor]
    swaps = [
        ("continuous/parameters_fet_tt.spice", f"continuous/parameters_fet_{process}.spice"),
        ("corners/tt.spice", f"corners/{process}.spice"),
        ("corners/tt/specialized_cells.spice", f"corners/{process}/specialized_cells.spice"),
        ("continuous/parameters_res_nom.spice", f"continuous/parameters_res_{res_parameters}.spice"),
        ("rescap/res_typical__cap_typical.spice", f"rescap/{rescap}.spice"),
        ("rescap/res_typical__cap_typical__lin.spice", f"rescap/{rescap}__lin.spice"),
    ]
    for old, new in swaps:
        if header.count(old) != 1:
            raise ValueError(f"header does not include {old} exactly once")
        header = header.replace(old, new)
    lines = [line for line in header.splitlines() if not line.startswith((".temp", ".param vdd"))]
    return "\n".join(lines) + "\n"


def differences(settled):
    return {
        "comp_slow_fast_mv": settled["slow"] - settled["fast"],
        "comp_slow_high_r_mv": settled["slow_high_r"] - settled["typical"],
    }


def deck(header, netlist):
    return f"""* settled well bias
{header}.temp {TEMPERATURE}
.include {netlist}
.include {ROOT}/netlist/pwell_load.spice
vsupply vdd 0 {SUPPLY}
vgenerator vdd_generator 0 {SUPPLY}
venable enable 0 {SUPPLY}
xgenerator enable vpw vdd_generator 0 wellbias
xwell vpw vdd 0 pwell_load
.control
op
let fbb = v(vpw) * 1000
echo "fbb_settled_mv = $&fbb"
.endc
.end
"""


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text(SPICEINIT)
    settled = {}
    for name, (process, resistor) in CASES.items():
        path = folder / f"{name}.sp"
        path.write_text(deck(swap_header(header, process, resistor), netlist))
        run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
        (folder / f"{name}.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            sys.exit(f"compensation: ngspice failed at {process}, {resistor} resistance")
        try:
            settled[name] = read_figure(run.stdout, "fbb_settled_mv")
        except SimulationError as error:
            sys.exit(f"compensation: {error}, see {name}.log")
        print(f"fbb_{name}_mv = {settled[name]:.2f}")
    for figure, value in differences(settled).items():
        print(f"{figure} = {value:.2f}")


if __name__ == "__main__":
    main()
