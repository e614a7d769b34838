import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.cell import (Cell, diagonal_grid, lobes, margins, read_margin, storage_current,  # noqa: E402
                        transfer, write_margin)
from model.fit import START  # noqa: E402
from model.law import current, thermal_voltage  # noqa: E402

VIN = np.linspace(0.0, 1.0, 201)


def clipped_line(centre, gain):
    """An inverter drawn as three straight lines: high rail, a slope of -gain through (centre, centre), low rail."""
    return np.clip(centre - gain * (VIN - centre), 0.0, 1.0)


def typical_cell():
    side = {"q": None, "qb": None}
    return Cell(pulldown=dict.fromkeys(side, START[1]), pullup=dict.fromkeys(side, START[-1]),
                passgate=dict.fromkeys(side, replace(START[1], log_specific=START[1].log_specific - 1.2)),
                vdd=1.4, vpw=0.18, thermal=thermal_voltage(27.0))


@pytest.mark.parametrize("gain, square", [(4.0, 0.375), (2.0, 0.25)])
def test_square_between_straight_lines(gain, square):
    # Three-segment curves on a 1 V rail: the square is (1/2)(1 - 1/gain)
    curve = clipped_line(0.5, gain)[None, :]
    lobe_one, lobe_zero = lobes(VIN, curve, curve)
    assert lobe_one[0] == pytest.approx(square, abs=1e-9)
    assert lobe_zero[0] == pytest.approx(square, abs=1e-9)


def test_smaller_lobe_in_both_orders():
    shifted, centred = clipped_line(0.56, 4.0)[None, :], clipped_line(0.5, 4.0)[None, :]
    one, zero = lobes(VIN, shifted, centred)
    swapped_one, swapped_zero = lobes(VIN, centred, shifted)
    assert abs(one[0] - zero[0]) > 0.02
    assert swapped_one[0] == pytest.approx(zero[0], abs=1e-9)
    assert swapped_zero[0] == pytest.approx(one[0], abs=1e-9)
    smaller = min(one[0], zero[0])
    assert read_margin(one, zero)[0] == pytest.approx(smaller)
    assert read_margin(zero, one)[0] == pytest.approx(smaller)


def test_closed_lobe_reads_zero():
    assert read_margin(np.array([-0.02]), np.array([0.3]))[0] == 0.0


def test_diagonal_grid_of_the_transistor_bench():
    grid = diagonal_grid(1.4)
    assert len(grid) == 561
    assert grid[0] == pytest.approx(-1.4) and grid[-1] == pytest.approx(1.4)
    assert np.min(np.abs(grid)) == 0.0


def test_transfer_balances_the_storage_node():
    cell = typical_cell()
    gate = np.linspace(0.0, 1.4, 29)
    node = transfer(cell, "q", gate)
    balance = storage_current(cell, "q", node, gate) - current(
        cell.passgate["q"], cell.vdd, cell.vdd, node, cell.vpw, cell.thermal)
    drawn = np.abs(current(cell.passgate["q"], cell.vdd, cell.vdd, 0.0, cell.vpw, cell.thermal))
    assert np.max(np.abs(balance)) < 2e-5 * drawn
    assert node[0] > 1.3 and node[-1] < 0.5


def test_worse_write_side_in_both_orders():
    cell = typical_cell()
    strong = cell.passgate["q"].shifted(-0.05)
    easier_qb = replace(cell, passgate={"q": cell.passgate["q"], "qb": strong})
    easier_q = replace(cell, passgate={"q": strong, "qb": cell.passgate["qb"]})
    _, _, trip_q, trip_qb = margins(easier_qb, 0.01)[0]
    _, _, mirror_q, mirror_qb = margins(easier_q, 0.01)[0]
    assert trip_qb > trip_q + 0.01
    assert mirror_q == pytest.approx(trip_qb, abs=1e-6) and mirror_qb == pytest.approx(trip_q, abs=1e-6)
    assert write_margin(trip_q, trip_qb) == write_margin(mirror_q, mirror_qb) == pytest.approx(trip_q)


def test_symmetric_cell_has_equal_sides():
    lobe_one, lobe_zero, trip_q, trip_qb = margins(typical_cell(), 0.01)[0]
    assert lobe_one == pytest.approx(lobe_zero, abs=1e-6)
    assert trip_q == pytest.approx(trip_qb, abs=1e-6)
    assert 0.05 < lobe_one < 0.7 and 0.05 < trip_q < 1.4
