#!/usr/bin/env python3
"""Run each block's shortest bench once at the crossings of the specification's ranges.

Named benches on the command line run alone (python3 scripts/crossings.py wellbias).
"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "crossings"

# name: process, supply, temperature, passives. The kit names the PMOS first, so its fs
# corner holds the slow NMOS and its sf corner the fast NMOS. Rows that fix the supply or
# the temperature with `at` keep theirs at every crossing.
CROSSINGS = {
    "slow_cold": ("ss", 1.4, 0, "high"),
    "fast_hot_low": ("ff", 1.4, 70, "low"),
    "slow_n_low_r_cold": ("fs", 1.95, 0, "low"),
    "slow_n_low_r_hot": ("fs", 1.95, 70, "low"),
    "fast_n_high_r": ("sf", 1.4, 70, "high"),
}

# configuration, bench, extra arguments: the shortest bench of each block
RUNS = [
    ("dorwell_sram", "wellbias", []),
    ("dorwell_sram", "cell_mc", ["--samples", "0"]),
    ("dorwell_sram", "sa_offset", ["--samples", "0"]),
    ("dorwell_sram", "sa_hold", []),
    ("dorwell_sram", "access", []),
    ("dorwell_sram", "sense_split", []),
    ("column", "column_rw", []),
    ("replica", "replica_rw", []),
]


def configuration(name):
    """A configuration that adds the crossings to a project configuration's corners."""
    lines = [f'include = "signoff/{name}.toml"', f'name = "{name}_crossings"', ""]
    for corner, (process, supply, temperature, passives) in CROSSINGS.items():
        lines += [
            "[[corner]]",
            f'name = "{corner}"',
            f'process = "{process}"',
            f"vdd = {supply}",
            f"temp = {temperature}",
            f'res = "{passives}"',
            f'cap = "{passives}"',
            "",
        ]
    path = OUT / f"{name}.toml"
    path.write_text("\n".join(lines))
    return path.relative_to(ROOT)


def main(benches):
    runs = [run for run in RUNS if not benches or run[1] in benches]
    unknown = set(benches) - {run[1] for run in RUNS}
    if unknown:
        print(f"no crossing run for {', '.join(sorted(unknown))}")
        return 1
    OUT.mkdir(parents=True, exist_ok=True)
    configs = {name: configuration(name) for name in {run[0] for run in runs}}
    failed = 0
    report = []
    for name, bench, extra in runs:
        for corner in CROSSINGS:
            folder = OUT / f"{bench}_{corner}"
            command = ["signoff", "sim", str(configs[name]), bench, "--corner", corner, "--out", str(folder.relative_to(ROOT))]
            command += extra
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            lines = [line for line in result.stdout.splitlines() if line.startswith((bench, "row "))]
            report += ["$ " + " ".join(command), *lines, f"exit {result.returncode}", ""]
            if result.returncode or not lines:
                failed += 1
                report += [result.stderr.strip(), ""]
            print(f"{bench} at {corner}: exit {result.returncode}", flush=True)
    (OUT / "results.txt").write_text("\n".join(report) + "\n")
    print(f"results in {(OUT / 'results.txt').relative_to(ROOT)}; {failed} runs failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
