"""Tables and figures that ngspice writes, and the settings that it runs under."""

import math
from pathlib import Path

import numpy as np


# Each command bench writes this into its run folder as .spiceinit, which ngspice reads in place
# of signoff's own (SPICE_USERINIT_DIR). The kit's models need hsa to parse as in signoff's decks.
SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
"""


class SimulationError(RuntimeError):
    pass


def read_table(path, columns, rows):
    """The named columns of a wrdata file, each as an array, after checking its shape and values."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name}: missing, ngspice did not write it")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path.name}: empty")
    header = lines[0].split()
    absent = [name for name in columns if name not in header]
    if absent:
        raise SimulationError(f"{path.name}: no column {', '.join(absent)} in its header")

    values = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise SimulationError(f"{path.name}, line {number}: {len(fields)} fields, header has {len(header)}")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise SimulationError(f"{path.name}, line {number}: not a number in '{line.strip()}'") from None
    table = np.array(values)
    if len(table) != rows:
        raise SimulationError(f"{path.name}: {len(table)} rows, expected {rows}")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path.name}: a value is not finite")
    return {name: table[:, header.index(name)] for name in columns}


def read_figure(log, name):
    """The one value printed as 'name = number' in an ngspice log."""
    found = [line.split("=", 1)[1].strip() for line in log.splitlines() if line.split("=", 1)[0].strip() == name]
    if len(found) != 1:
        raise SimulationError(f"expected one '{name} = ' line in the ngspice log, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise SimulationError(f"'{name} = {found[0]}' is not a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"'{name} = {found[0]}' is not finite")
    return value
