"""The 6T cell from its six devices: half-cell transfer curves, read butterfly and write trip.

Each storage node x, with its gate (input) node y and bitline b, settles where

    K(x, y, b) = I_pd(G=y, D=x, S=0, B=VPW) + I_pu(G=y, D=x, S=VDD, B=VDD) - I_pg(G=WL, D=b, S=x, B=VPW) = 0

K rises with x, so a bisection on [min(0, b), VDD] brackets the one root. Side q holds node q
with input qb and bitline BL, side qb the mirror.

Read: the butterfly of both half-cells at WL = BL = BLB = VDD. On the 45 degree line
qb - q = d, curve A (qb from q) meets it at q_A and curve B (q from qb) at q_B. The square
that fits between them on that line has the side gap(d) = q_A - q_B, and the lobes are
max gap over d > 0 and max -gap over d < 0, d on the 5 mV grid of the transistor
bench. The read margin is the smaller lobe, and zero when a lobe has closed.

Write: BL is lowered with q high and BLB at VDD. A state (q, qb = A(q)) holds at the
bitline voltage V(q) that makes the pass gate carry what the pull-down and pull-up draw:

    I_pg(G=WL, D=V(q), S=q) = I_pd(G=A(q), D=q) + I_pu(G=A(q), D=q)

Going down from q = VDD, where V = VDD, V falls to a minimum and then rises again over the
metastable branch. Below that minimum no high state is left, so it is the write trip. The
write margin is the lower trip of the two sides.
"""

from dataclasses import dataclass, replace

import numpy as np

from model.law import current

BISECTIONS = 10
DIAGONAL_STEP = 0.005  # V
SIDES = ("q", "qb")


@dataclass(frozen=True)
class Cell:
    pulldown: dict  # side -> Device
    pullup: dict
    passgate: dict
    vdd: float
    vpw: object
    thermal: float

    def shifted(self, deltas):
        """The cell with threshold shifts, in the order of mismatch.DEVICES, along the last axis."""
        deltas = np.asarray(deltas)
        column = iter(np.moveaxis(deltas, -1, 0)[..., None])
        pulldown, pullup, passgate = {}, {}, {}
        for side in SIDES:
            pulldown[side] = self.pulldown[side].shifted(next(column))
            pullup[side] = self.pullup[side].shifted(next(column))
            passgate[side] = self.passgate[side].shifted(next(column))
        return replace(self, pulldown=pulldown, pullup=pullup, passgate=passgate)


def solve_increasing(function, low, high, steps=BISECTIONS):
    """Root of a function that rises over [low, high], by bisection and a last secant step."""
    low, high = np.broadcast_arrays(np.asarray(low, dtype=float), np.asarray(high, dtype=float))
    low, high = low.copy(), high.copy()
    for _ in range(steps):
        middle = 0.5 * (low + high)
        below = function(middle) < 0
        low = np.where(below, middle, low)
        high = np.where(below, high, middle)
    value_low, value_high = function(low), function(high)
    span = value_high - value_low
    share = np.where(span > 0, -value_low / np.where(span > 0, span, 1.0), 0.5)
    return low + np.clip(share, 0.0, 1.0) * (high - low)


def storage_current(cell, side, node, gate):
    """Current that the pull-down and pull-up of a side draw out of its storage node."""
    return (current(cell.pulldown[side], gate, node, 0.0, cell.vpw, cell.thermal)
            + current(cell.pullup[side], gate, node, cell.vdd, cell.vdd, cell.thermal))


def transfer(cell, side, gate, bitline=None, wordline=None):
    """Storage node of a side with its input forced to gate."""
    bitline = cell.vdd if bitline is None else bitline
    wordline = cell.vdd if wordline is None else wordline

    def balance(node):
        return storage_current(cell, side, node, gate) - current(
            cell.passgate[side], wordline, bitline, node, cell.vpw, cell.thermal)

    low = np.minimum(0.0, bitline) - 0.05
    return solve_increasing(balance, low * np.ones_like(gate), cell.vdd + 0.05)


def input_grid(vdd, step):
    return np.linspace(0.0, vdd, int(round(vdd / step)) + 1)


def diagonal_grid(vdd):
    """The transistor bench's diagonal points from -VDD to VDD; no square fits farther out."""
    reach = int(np.ceil(vdd / DIAGONAL_STEP - 1e-9))
    return DIAGONAL_STEP * np.arange(-reach, reach + 1)


def crossing(level, along, values):
    """For each row, where the rising curve along(values) reaches each level; nan outside it."""
    along = np.atleast_2d(along)
    values = np.broadcast_to(values, along.shape)
    found = np.empty((along.shape[0], len(level)))
    for row in range(along.shape[0]):
        found[row] = np.interp(level, along[row], values[row], left=np.nan, right=np.nan)
    return found


def butterfly(cell, step):
    """Both half-cells' outputs over the input grid, at WL = BL = BLB = VDD."""
    vin = input_grid(cell.vdd, step)
    curve_a = np.atleast_2d(transfer(cell, "qb", vin))  # qb with q forced
    curve_b = np.atleast_2d(transfer(cell, "q", vin))  # q with qb forced
    return vin, curve_a, curve_b


def lobes(vin, curve_a, curve_b):
    """Both lobes' squares in V, unclipped, one value a row."""
    diagonal = diagonal_grid(vin[-1])

    # Curve A: d = A(q) - q falls with q. Curve B: d = qb - B(qb) rises with qb.
    q_a = crossing(diagonal, (curve_a - vin)[:, ::-1], vin[::-1])
    qb_b = crossing(diagonal, vin - curve_b, vin)
    gap = q_a - (qb_b - diagonal)

    upper = np.where(diagonal > 0, gap, -np.inf)
    lower = np.where(diagonal < 0, -gap, -np.inf)
    return np.nanmax(upper, axis=-1), np.nanmax(lower, axis=-1)


def read_margin(lobe_one, lobe_zero):
    return np.maximum(0.0, np.minimum(lobe_one, lobe_zero))


def write_margin(trip_q, trip_qb):
    return np.minimum(trip_q, trip_qb)


def write_trip(cell, side, node, other_curve):
    """Bitline voltage below which the side's high state is lost, V, one value a row.

    other_curve is the other half-cell's output over node, read from the butterfly, since
    its bitline stays at VDD.
    """
    drawn = storage_current(cell, side, node, other_curve)

    def passed(bitline):
        return current(cell.passgate[side], cell.vdd, bitline, node, cell.vpw, cell.thermal) - drawn

    holding = solve_increasing(passed, -0.5 * np.ones_like(other_curve), cell.vdd + 0.5)

    # The first minimum down from q = VDD, refined by a parabola through its neighbours
    rising = np.diff(holding, axis=-1) > 0
    falling_last = np.where(~rising, np.arange(rising.shape[-1]), -1).max(axis=-1)
    index = np.clip(falling_last + 1, 1, holding.shape[-1] - 2)
    rows = np.arange(holding.shape[0])
    left, middle, right = (holding[rows, index - 1], holding[rows, index], holding[rows, index + 1])
    curvature = left - 2 * middle + right
    offset = np.where(curvature > 0, 0.5 * (left - right) / np.where(curvature > 0, curvature, 1.0), 0.0)
    offset = np.clip(offset, -1.0, 1.0)
    return middle - 0.25 * (left - right) * offset


def margins(cell, step):
    """Unclipped read lobes and write trips of sides q and qb, V, a column each, one row a cell."""
    vin, curve_a, curve_b = butterfly(cell, step)
    lobe_one, lobe_zero = lobes(vin, curve_a, curve_b)
    return np.column_stack([lobe_one, lobe_zero, write_trip(cell, "q", vin, curve_a),
                            write_trip(cell, "qb", vin, curve_b)])
