#!/usr/bin/env python3
"""Read and write margin of the bitcell from a model fitted to its own six devices."""

import csv
import os
import re
import subprocess
import sys
from pathlib import Path

# One thread, as for ngspice: the machine runs many benches side by side
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.cell import margins, read_margin, transfer, write_margin  # noqa: E402
from model.failure import failure_rate  # noqa: E402
from model.fit import FitError, fit_cell  # noqa: E402
from model.law import thermal_voltage  # noqa: E402
from model.mismatch import DEVICES, KitError, cell_sigmas, kit_folder  # noqa: E402
from model.sweeps import SPICEINIT, SimulationError, read_figure, read_table  # noqa: E402

CURVE_STEP = 0.02  # V, half-cell transfer curves
GRID_STEP = 0.05  # V, device sweeps
PASS_LEVEL_STEP = 0.2  # V, storage node under the wordline sweep
REVERSE_LEVEL_STEP = 0.4  # V, storage node under the bitline sweep
MODEL_STEP = 0.002  # V, the fitted cell's own butterfly
SAMPLE_STEP = 0.01  # V, each drawn cell
NATURAL_DRAWS = 2000
SHIFTED_DRAWS = 2000
DRAW_SEED = 1


def sweep_points(start, stop, step):
    return int(round((stop - start) / step)) + 1


def deck(header, netlist, vdd, read_only):
    reverse_low = vdd - REVERSE_LEVEL_STEP * int(round((vdd - 0.5) / REVERSE_LEVEL_STEP))
    return f"""* model bench: read butterfly and the six devices of one cell
{header}
.include {netlist}
.include {ROOT}/netlist/pwell_load.spice

* SUPPLY AND WELL BIAS
vsupply vdd 0 {{vdd}}
vgenerator vdd_generator 0 {{vdd}}
venable enable 0 {{vdd}}
xgenerator enable vpw vdd_generator 0 wellbias
xwell vpw vdd 0 pwell_load

* BITLINES AND WORDLINE
vbl bl_drive 0 dc {{vdd}} pwl(0 {{vdd}} 60n {{vdd}} 260n 0 270n 0 280n {{vdd}} 300n {{vdd}} 500n {{vdd}})
vblb blb_drive 0 dc {{vdd}} pwl(0 0 10n 0 12n {{vdd}} 300n {{vdd}} 500n 0)
rbl bl_drive bl 50
rblb blb_drive blb 50
vwordline wl_drive 0 {{vdd}}
rwordline wl_drive wl 50

* CELL
xcell bl blb wl vdd 0 vpw bitcell

* LOOP BREAK
vdiagonal diagonal 0 0
eforce_q force_q 0 xcell.qb diagonal 1
einvert antidiagonal 0 diagonal 0 -1
eforce_qb force_qb 0 xcell.q antidiagonal 1
rforce_q force_q xcell.q 1e12
rforce_qb force_qb xcell.qb 1e12

* NODE FORCING
* rtie puts qb on q's level, so that one sweep reads both pass gates.
vlevel_q level_q 0 0
vlevel_qb level_qb 0 0
rlevel_q level_q xcell.q 1e12
rlevel_qb level_qb xcell.qb 1e12
rtie level_q xcell.qb 1e12

.control
set wr_singlescale
set wr_vecnames
op
let vpw_start = 1000 * v(vpw)
echo "vpw_mv = $&vpw_start"

* BUTTERFLY AND WRITE TRIP
{"set read_only" if read_only else ""}
.include {ROOT}/benches/cell_margins.ctl

* HALF-CELL TRANSFER CURVES
alter rlevel_q resistance=1e-3
dc vlevel_q 0 {vdd:g} {CURVE_STEP}
wrdata half_qb.txt v(xcell.q) v(xcell.qb)
alter rlevel_q resistance=1e12
alter rlevel_qb resistance=1e-3
dc vlevel_qb 0 {vdd:g} {CURVE_STEP}
wrdata half_q.txt v(xcell.q) v(xcell.qb)

* PULL-DOWNS AND PULL-UPS
alter vwordline dc=0
alter rlevel_q resistance=1e-3
dc vlevel_q 0 {vdd:g} {GRID_STEP} vlevel_qb 0 {vdd:g} {GRID_STEP}
wrdata inverters.txt v(xcell.q) v(xcell.qb) v(wl) v(bl) v(blb) v(vpw) i(vlevel_q) i(vlevel_qb) i(vsupply)
alter rlevel_qb resistance=1e12

* PASS GATES
alter rtie resistance=1e-3
dc vwordline 0 {vdd:g} {GRID_STEP} vlevel_q 0 {vdd:g} {PASS_LEVEL_STEP}
wrdata pass_forward.txt v(wl) v(bl) v(blb) v(xcell.q) v(xcell.qb) v(vpw) i(vbl) i(vblb)
alter vwordline dc={vdd:g}
dc vbl 0 {vdd:g} {GRID_STEP} vlevel_q {reverse_low:g} {vdd:g} {REVERSE_LEVEL_STEP}
wrdata pass_reverse_q.txt v(wl) v(bl) v(xcell.q) v(vpw) i(vbl)
dc vblb 0 {vdd:g} {GRID_STEP} vlevel_q {reverse_low:g} {vdd:g} {REVERSE_LEVEL_STEP}
wrdata pass_reverse_qb.txt v(wl) v(blb) v(xcell.qb) v(vpw) i(vblb)
.endc
.end
""", reverse_low


def read_sweeps(folder, vdd, reverse_low):
    curve = sweep_points(0, vdd, CURVE_STEP)
    grid = sweep_points(0, vdd, GRID_STEP)
    levels = sweep_points(0, vdd, PASS_LEVEL_STEP)
    reverse = sweep_points(reverse_low, vdd, REVERSE_LEVEL_STEP)
    names = {
        "half_qb": (["v(xcell.q)", "v(xcell.qb)"], curve),
        "half_q": (["v(xcell.q)", "v(xcell.qb)"], curve),
        "inverters": (["v(xcell.q)", "v(xcell.qb)", "v(wl)", "v(bl)", "v(blb)", "v(vpw)", "i(vlevel_q)",
                       "i(vlevel_qb)", "i(vsupply)"], grid * grid),
        "pass_forward": (["v(wl)", "v(bl)", "v(blb)", "v(xcell.q)", "v(xcell.qb)", "v(vpw)", "i(vbl)", "i(vblb)"],
                         grid * levels),
        "pass_reverse_q": (["v(wl)", "v(bl)", "v(xcell.q)", "v(vpw)", "i(vbl)"], grid * reverse),
        "pass_reverse_qb": (["v(wl)", "v(blb)", "v(xcell.qb)", "v(vpw)", "i(vblb)"], grid * reverse),
    }
    return {name: read_table(folder / f"{name}.txt", columns, rows) for name, (columns, rows) in names.items()}


def header_switch(header):
    found = re.findall(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", header, re.M | re.I)
    if len(found) != 1:
        raise SimulationError("the run's header sets MC_MM_SWITCH other than once")
    return float(found[0]) != 0


def header_parameter(header, name, default):
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)", header, re.M | re.I)
    return float(found[-1]) if found else default


def write_butterfly(path, sweeps, cell):
    forced_q, forced_qb = sweeps["half_qb"], sweeps["half_q"]
    vin = forced_q["v(xcell.q)"]
    model_q = transfer(cell, "q", forced_qb["v(xcell.qb)"])
    model_qb = transfer(cell, "qb", vin)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vin_v", "out_q_v", "out_qb_v", "model_out_q_v", "model_out_qb_v"])
        for row in zip(vin, forced_qb["v(xcell.q)"], forced_q["v(xcell.qb)"], model_q, model_qb):
            writer.writerow([f"{value:.6f}" for value in row])


def sample(cell, sigmas):
    """The model's own Monte Carlo of the kit's threshold mismatch on the fitted cell."""

    # In blocks of a thousand cells, to bound the memory of the curve grids
    def limits(draws):
        blocks = np.array_split(draws, 1 + len(draws) // 1000)
        return np.vstack([margins(cell.shifted(block * sigmas), SAMPLE_STEP) for block in blocks])

    estimate = failure_rate(limits, len(sigmas), NATURAL_DRAWS, SHIFTED_DRAWS, np.random.default_rng(DRAW_SEED))
    read = 1000 * read_margin(estimate.limits[:, 0], estimate.limits[:, 1])
    write = 1000 * write_margin(estimate.limits[:, 2], estimate.limits[:, 3])
    return estimate, read, write


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, OSError, ValueError) as error:
        sys.exit(f"model: run environment incomplete: {error}")

    try:
        drawn_in_run = header_switch(header)
        text, reverse_low = deck(header, netlist, vdd, drawn_in_run)
        (folder / "model.sp").write_text(text)
        (folder / ".spiceinit").write_text(SPICEINIT)
        run = subprocess.run(["ngspice", "-b", "model.sp"], capture_output=True, text=True, cwd=folder)
        log = run.stdout + run.stderr
        (folder / "model.log").write_text(log)
        if run.returncode != 0:
            raise SimulationError(f"ngspice exited with {run.returncode}, see model.log")
        if re.search(r"^\s*error", log, re.M | re.I):
            raise SimulationError("ngspice reported an error, see model.log")
        transistor = read_figure(log, "read_snm_mv")
        vpw = read_figure(log, "vpw_mv") / 1000
        sweeps = read_sweeps(folder, vdd, reverse_low)
        cell, residuals = fit_cell(sweeps, vdd, vpw, thermal_voltage(temperature))
    except (SimulationError, FitError) as error:
        sys.exit(f"model: {error}")

    lobe_one, lobe_zero, trip_q, trip_qb = margins(cell, MODEL_STEP)[0]
    modelled = 1000 * float(read_margin(lobe_one, lobe_zero))
    write_butterfly(folder / "butterfly.csv", sweeps, cell)
    print(f"rsnm_err_mv = {modelled - transistor:.3f}")
    print(f"rsnm_model_mv = {modelled:.3f}")
    print(f"rsnm_transistor_mv = {transistor:.3f}")
    for name, value in residuals.items():
        print(f"fit_{name}_rms = {value:.4f}")
    print(f"wm_model_mv = {1000 * write_margin(trip_q, trip_qb):.3f}")

    # The cell in a sample run already carries the kit's draw, so drawing the model's own
    # on top of it would count mismatch twice: the failure rate comes from no-sample runs.
    if drawn_in_run:
        return
    try:
        sigmas = cell_sigmas(kit_folder(os.environ["PDK_ROOT"]), header_parameter(header, "mismatch_factor", 1.0))
        print(f"write_margin_transistor_mv = {read_figure(log, 'write_margin_mv'):.3f}")
    except KeyError:
        sys.exit("model: PDK_ROOT is not set, so the kit's mismatch cannot be read")
    except (KitError, SimulationError) as error:
        sys.exit(f"model: {error}")
    for name, sigma in zip(DEVICES, sigmas):
        print(f"sigma_vt_{name}_mv = {1000 * sigma:.3f}")

    estimate, read, write = sample(cell, sigmas)
    if not np.any(np.min(estimate.limits, axis=1) <= 0):
        sys.exit("model: no drawn cell failed, so the failure rate has no estimate")
    natural = estimate.natural
    print(f"bfr = {estimate.rate:.4g}")
    print(f"bfr_error = {estimate.error:.3g}")
    print(f"rsnm_mean_mv = {read[natural].mean():.3f}")
    print(f"rsnm_sigma_mv = {read[natural].std(ddof=1):.3f}")
    print(f"wm_mean_mv = {write[natural].mean():.3f}")
    print(f"wm_sigma_mv = {write[natural].std(ddof=1):.3f}")
    print(f"beta_read = {min(estimate.betas[:2]):.3f}")
    print(f"beta_write = {min(estimate.betas[2:]):.3f}")
    with open(folder / "margins.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["read_margin_mv", "write_margin_mv", "weight"])
        for row in zip(read, write, estimate.weights):
            writer.writerow([f"{row[0]:.3f}", f"{row[1]:.3f}", f"{row[2]:.6g}"])


if __name__ == "__main__":
    main()
