import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.law import Device, current, thermal_voltage  # noqa: E402

THERMAL = thermal_voltage(27.0)
NMOS = Device(threshold=0.5, gamma=0.4, phi=0.8, ideality=1.3, log_specific=-13.0, theta=0.3, saturation=0.8,
              modulation=0.1, dibl=0.03)
PMOS = replace(NMOS, threshold=0.7, log_specific=-14.0, polarity=-1)

# Square law: no body effect, no degradation, ideal slope
PLAIN = Device(threshold=0.5, gamma=0.0, phi=0.8, ideality=1.0, log_specific=-13.0, theta=0.0, saturation=0.0,
               modulation=0.0, dibl=0.0)


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_drain_and_source_swap_reverses_current(device):
    rng = np.random.default_rng(3)
    gate, drain, source = rng.uniform(0.0, 1.8, (3, 200))
    body = 0.2 if device.polarity > 0 else 1.8
    forward = current(device, gate, drain, source, body, THERMAL)
    backward = current(device, gate, source, drain, body, THERMAL)
    np.testing.assert_allclose(forward, -backward, rtol=1e-12, atol=1e-30)
    assert np.any(np.abs(forward) > 1e-6)


def test_no_current_at_zero_drain_source():
    assert current(NMOS, 1.2, 0.4, 0.4, 0.0, THERMAL) == 0.0


def test_subthreshold_slope_is_n_m_thermal_voltage():
    gate = np.array([0.0, 0.01])
    flowing = current(NMOS, gate, 1.0, 0.0, 0.0, THERMAL)
    slope = np.diff(np.log(flowing))[0] / 0.01

    # n at the pinch-off voltage of the midpoint, from V_P's own definition
    effective = 0.005 - NMOS.threshold + NMOS.dibl * 1.0 + NMOS.phi + NMOS.gamma * np.sqrt(NMOS.phi)
    pinch = effective - NMOS.phi - NMOS.gamma * (np.sqrt(effective + NMOS.gamma**2 / 4) - NMOS.gamma / 2)
    slope_factor = 1 + NMOS.gamma / (2 * np.sqrt(pinch + NMOS.phi))
    assert slope == pytest.approx(1 / (slope_factor * NMOS.ideality * THERMAL), rel=3e-3)


def test_strong_inversion_square_law():
    overdrive = np.array([0.6, 0.9, 1.2])
    flowing = current(PLAIN, PLAIN.threshold + overdrive, 1.8, 0.0, 0.0, THERMAL)
    square = np.exp(PLAIN.log_specific) * overdrive**2 / (4 * THERMAL**2)
    np.testing.assert_allclose(flowing, square, rtol=1e-5)


def test_linear_region_follows_the_square_law_difference():
    gate, drain = PLAIN.threshold + 1.0, 0.3
    flowing = current(PLAIN, gate, drain, 0.0, 0.0, THERMAL)
    expected = np.exp(PLAIN.log_specific) * (1.0**2 - 0.7**2) / (4 * THERMAL**2)
    assert flowing == pytest.approx(expected, rel=1e-6)


def test_body_effect_follows_the_pinch_off_voltage():
    # V_G = V_T0 + V_P + gamma (sqrt(V_P + phi) - sqrt(phi)) inverts V_P(V_G). Lowering the
    # body by 0.5 V keeps the current when V_P rises by 0.5 V.
    device = replace(NMOS, dibl=0.0)

    def gate_for(pinch):
        return device.threshold + pinch + device.gamma * (np.sqrt(pinch + device.phi) - np.sqrt(device.phi))

    at_body = current(device, gate_for(0.3), 1.5, 0.0, 0.0, THERMAL)
    below_body = current(device, gate_for(0.8) - 0.5, 1.5, 0.0, -0.5, THERMAL)
    assert below_body == pytest.approx(at_body, rel=1e-6)
    assert gate_for(0.8) - 0.5 - gate_for(0.3) > 0.05


def test_pmos_is_the_mirrored_nmos():
    mirrored = replace(PMOS, polarity=1)
    vdd = 1.8
    pulling_up = current(PMOS, 0.0, 0.3, vdd, vdd, THERMAL)
    assert pulling_up < 0
    assert pulling_up == pytest.approx(-current(mirrored, vdd, vdd - 0.3, 0.0, 0.0, THERMAL), rel=1e-12)


def test_threshold_shift_equals_gate_shift():
    shifted = NMOS.shifted(0.02)
    assert current(shifted, 1.0, 1.0, 0.0, 0.0, THERMAL) == pytest.approx(
        current(NMOS, 0.98, 1.0, 0.0, 0.0, THERMAL), rel=1e-12)
