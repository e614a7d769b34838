import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.fit import FitError, Terminals, fit  # noqa: E402
from model.law import Device, thermal_voltage  # noqa: E402

THERMAL = thermal_voltage(27.0)
NMOS = Device(threshold=0.55, gamma=0.45, phi=0.75, ideality=1.4, log_specific=-12.8, theta=0.4, saturation=0.9,
              modulation=0.15, dibl=0.03)
PMOS = Device(threshold=0.95, gamma=0.6, phi=0.55, ideality=1.3, log_specific=-13.8, theta=4.0, saturation=0.2,
              modulation=0.2, dibl=0.02, polarity=-1)


def grid(*axes):
    return [axis.ravel() for axis in np.meshgrid(*axes, indexing="ij")]


def test_fit_recovers_one_device():
    gate, drain, source = grid(np.arange(0.0, 1.45, 0.05), np.arange(0.0, 1.45, 0.1), np.array([0.0, 0.2, 0.4]))
    terminals = Terminals(gate, drain, source, np.full_like(gate, -0.1))
    (found,), residual = fit([1], [(terminals.current(NMOS, THERMAL), 0.0, [(0, terminals)])], THERMAL)
    assert residual < 1e-6
    np.testing.assert_allclose(found.vector(), NMOS.vector(), rtol=1e-4, atol=1e-5)


def test_fit_splits_a_pull_down_and_pull_up_from_their_sum():
    # The storage node's current is their sum less a known leak, and the supply's current
    # is the pull-up's alone.
    vdd = 1.4
    node, gate = grid(np.arange(0.0, 1.45, 0.05), np.arange(0.0, 1.45, 0.05))
    pulldown = Terminals(gate, node, np.zeros_like(node), np.full_like(node, 0.18))
    pullup = Terminals(gate, node, np.full_like(node, vdd), np.full_like(node, vdd))
    leak = 1e-11 * node
    summed = pulldown.current(NMOS, THERMAL) + pullup.current(PMOS, THERMAL) - leak
    sweeps = [(summed, -leak, [(0, pulldown), (1, pullup)]), (pullup.current(PMOS, THERMAL), 0.0, [(1, pullup)])]
    (found_n, found_p), residual = fit([1, -1], sweeps, THERMAL)
    assert residual < 1e-4
    for found, true, terminals in ((found_n, NMOS, pulldown), (found_p, PMOS, pullup)):
        np.testing.assert_allclose(terminals.current(found, THERMAL), terminals.current(true, THERMAL),
                                   rtol=1e-3, atol=1e-11)
        assert found.threshold == pytest.approx(true.threshold, abs=2e-3)


def test_fit_weighs_each_decade_alike():
    gate, drain = grid(np.arange(0.0, 1.45, 0.05), np.array([0.1, 1.4]))
    terminals = Terminals(gate, drain, np.zeros_like(gate), np.zeros_like(gate))
    measured = terminals.current(NMOS, THERMAL)
    (found,), _ = fit([1], [(measured, 0.0, [(0, terminals)])], THERMAL)
    weak = measured < 1e-7
    assert weak.sum() > 5
    np.testing.assert_allclose(terminals.current(found, THERMAL)[weak], measured[weak], rtol=1e-3)


def test_scrambled_currents_fail():
    gate, drain = grid(np.arange(0.0, 1.45, 0.05), np.array([0.1, 1.4]))
    terminals = Terminals(gate, drain, np.zeros_like(gate), np.zeros_like(gate))
    scrambled = np.random.default_rng(4).permutation(terminals.current(NMOS, THERMAL))
    with pytest.raises(FitError, match="misses the measured currents"):
        fit([1], [(scrambled, 0.0, [(0, terminals)])], THERMAL)
