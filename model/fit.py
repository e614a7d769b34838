"""Least-squares fit of the law to the cell's own devices, read in place.

A sweep measures the sum of a few devices' drain currents plus a known current (a pass gate
that is off). The parameters of those devices minimise

    sum_k [(I_model,k - I_k) / (|I_k| + I_floor)]^2

so every decade of current weighs the same down to I_floor, below which junction leakage
and solver noise take over.

Each pass gate is fitted alone, from its bitline current with the wordline swept (storage
node forced, bitline at VDD) and with the bitline swept low (storage node forced high).
The pull-downs and pull-ups are fitted together on the grid of both storage nodes with the
wordline low: each node's forcing current is its pull-down and pull-up less its pass gate's
leakage from the first fit, and the supply current is the two pull-ups.
"""

from dataclasses import dataclass, fields

import numpy as np
from scipy.optimize import least_squares

from model.cell import SIDES, Cell
from model.law import Device, current

PARAMETERS = [field.name for field in fields(Device)][:-1]

FLOOR = 1e-9  # A
WORST_RESIDUAL = 0.25  # rms relative, beyond which the sweep is not a device the law describes

# Typical fitted values, a starting point only
START = {
    1: Device(threshold=0.65, gamma=0.3, phi=0.8, ideality=1.5, log_specific=-12.5, theta=0.5, saturation=1.0,
              modulation=0.2, dibl=0.04),
    -1: Device(threshold=1.0, gamma=0.6, phi=0.5, ideality=1.35, log_specific=-13.5, theta=5.0, saturation=0.1,
               modulation=0.2, dibl=0.015, polarity=-1),
}

# A pull-down's source sits at VSS and a pull-up's at its body, so their source-to-body
# voltage never moves. gamma still shapes n from weak to strong inversion, but phi only
# trades with it there and is held, which keeps these fits well conditioned.
SOURCE_HELD = ("phi",)

LOWER = np.array([-0.3, 0.0, 0.2, 0.8, -30.0, 0.0, 0.0, 0.0, 0.0])
UPPER = np.array([1.5, 2.0, 2.0, 3.0, -5.0, 20.0, 20.0, 2.0, 0.5])


class FitError(RuntimeError):
    pass


@dataclass
class Terminals:
    gate: np.ndarray
    drain: np.ndarray
    source: np.ndarray
    body: np.ndarray

    def current(self, device, thermal):
        return current(device, self.gate, self.drain, self.source, self.body, thermal)


def fit(polarities, sweeps, thermal, start=None, held=(), floor=FLOOR):
    """Devices of the given polarities that explain every sweep, and the rms relative residual.

    Each sweep is (measured, known, terms), terms pairing a device's index with its
    terminals, so that measured = known + the sum of those devices' drain currents.
    Parameters named in held keep their start values.
    """
    count = len(polarities)
    start = start or [START[polarity] for polarity in polarities]
    free = np.array([name not in held for name in PARAMETERS])
    size = int(free.sum())
    weights = [1.0 / (np.abs(measured) + floor) for measured, _, _ in sweeps]
    rows = np.cumsum([0] + [len(measured) for measured, _, _ in sweeps])
    uses = [[(number, terminals) for number, (_, _, terms) in enumerate(sweeps)
             for index, terminals in terms if index == device] for device in range(count)]

    def device(values, index):
        vector = start[index].vector()
        vector[free] = values[size * index:size * (index + 1)]
        return Device.from_vector(vector, polarities[index])

    def currents(values):
        return [{id(terminals): terminals.current(device(values, index), thermal) for _, terminals in uses[index]}
                for index in range(count)]

    def residual(values):
        flowing = currents(values)
        return np.concatenate([
            (known + sum(flowing[index][id(terminals)] for index, terminals in terms) - measured) * weight
            for (measured, known, terms), weight in zip(sweeps, weights)])

    # A device's parameters move only the sweeps that hold it, so each column of the
    # Jacobian costs one evaluation of one device.
    def jacobian(values):
        flowing = currents(values)
        matrix = np.zeros((rows[-1], len(values)))
        for column in range(len(values)):
            index = column // size
            step = 1e-7 * max(abs(values[column]), 1.0)
            moved = values.copy()
            moved[column] += step
            changed = device(moved, index)
            for number, terminals in uses[index]:
                slope = (terminals.current(changed, thermal) - flowing[index][id(terminals)]) / step
                matrix[rows[number]:rows[number + 1], column] += slope * weights[number]
        return matrix

    lower, upper = np.tile(LOWER[free], count), np.tile(UPPER[free], count)
    initial = np.clip(np.concatenate([device.vector()[free] for device in start]), lower + 1e-9, upper - 1e-9)
    result = least_squares(residual, initial, jac=jacobian, bounds=(lower, upper),
                           x_scale=np.maximum(np.abs(initial), 0.05), xtol=1e-6, ftol=1e-6, max_nfev=60)
    residual_rms = float(np.sqrt(np.mean(result.fun**2)))
    if not residual_rms < WORST_RESIDUAL:
        raise FitError(f"the law misses the measured currents by {residual_rms:.3g} rms")
    return [device(result.x, index) for index in range(count)], residual_rms


def fit_cell(sweeps, vdd, vpw, thermal):
    """The cell's six devices from the in-place sweeps, and each fit's rms relative residual.

    sweeps holds the tables pass_forward, pass_reverse_q, pass_reverse_qb and inverters,
    each a dict of the ngspice vectors by name.
    """
    forward, inverters = sweeps["pass_forward"], sweeps["inverters"]
    passgate, residuals = {}, {}
    start = None
    for side in SIDES:
        bitline = "v(bl)" if side == "q" else "v(blb)"
        supply = "i(vbl)" if side == "q" else "i(vblb)"
        both = [forward, sweeps[f"pass_reverse_{side}"]]
        terminals = Terminals(*(np.concatenate([table[name] for table in both])
                                for name in ("v(wl)", bitline, f"v(xcell.{side})", "v(vpw)")))
        measured = -np.concatenate([table[supply] for table in both])
        (passgate[side],), residuals[f"pass_{side}"] = fit([1], [(measured, 0.0, [(0, terminals)])], thermal, start)
        start = [passgate[side]]

    # Devices 0 to 3: pull-down q, pull-up q, pull-down qb, pull-up qb
    q, qb, body, wordline = (inverters[name] for name in ("v(xcell.q)", "v(xcell.qb)", "v(vpw)", "v(wl)"))
    ground, supply = np.zeros_like(q), np.full_like(q, vdd)
    pulldown_q, pullup_q = Terminals(qb, q, ground, body), Terminals(qb, q, supply, supply)
    pulldown_qb, pullup_qb = Terminals(q, qb, ground, body), Terminals(q, qb, supply, supply)
    leak_q = current(passgate["q"], wordline, inverters["v(bl)"], q, body, thermal)
    leak_qb = current(passgate["qb"], wordline, inverters["v(blb)"], qb, body, thermal)
    flowing_q, flowing_qb, flowing_vdd = -inverters["i(vlevel_q)"], -inverters["i(vlevel_qb)"], inverters["i(vsupply)"]

    # The supply current holds the pull-ups alone, so they start from it; then each pull-down
    # from its node's current, and all four together from there.
    pullups, _ = fit([-1, -1], [(flowing_vdd, 0.0, [(0, pullup_q), (1, pullup_qb)])], thermal, held=SOURCE_HELD)
    known_q = pullup_q.current(pullups[0], thermal) - leak_q
    known_qb = pullup_qb.current(pullups[1], thermal) - leak_qb
    (pulldown_q_start,), _ = fit([1], [(flowing_q, known_q, [(0, pulldown_q)])], thermal, held=SOURCE_HELD)
    (pulldown_qb_start,), _ = fit([1], [(flowing_qb, known_qb, [(0, pulldown_qb)])], thermal,
                                  start=[pulldown_q_start], held=SOURCE_HELD)
    sweeps = [(flowing_q, -leak_q, [(0, pulldown_q), (1, pullup_q)]),
              (flowing_qb, -leak_qb, [(2, pulldown_qb), (3, pullup_qb)]),
              (flowing_vdd, 0.0, [(1, pullup_q), (3, pullup_qb)])]
    devices, residuals["inverters"] = fit([1, -1, 1, -1], sweeps, thermal, held=SOURCE_HELD,
                                          start=[pulldown_q_start, pullups[0], pulldown_qb_start, pullups[1]])

    cell = Cell(pulldown={"q": devices[0], "qb": devices[2]}, pullup={"q": devices[1], "qb": devices[3]},
                passgate=passgate, vdd=vdd, vpw=vpw, thermal=thermal)
    return cell, residuals
