"""EKV-style drain current from weak to strong inversion, symmetric in source and drain.

With every voltage taken from the body and U_T = kT/q,

    V_G' = V_G - V_T0 + eta |V_D - V_S| + phi + gamma sqrt(phi)
    V_P = V_G' - phi - gamma [sqrt(V_G' + gamma^2 / 4) - gamma / 2]
    i_f = F((V_P - V_S) / (m U_T)),  i_r = F((V_P - V_D) / (m U_T)),  F(x) = ln^2(1 + e^(x/2))
    v_f = 2 m U_T sqrt(i_f),  v_r = 2 m U_T sqrt(i_r)
    I   = I_S (i_f - i_r) (1 + lambda |V_D - V_S|)
          / [(1 + theta (v_f + v_r) / 2) (1 + |v_f - v_r| / V_C)]

V_P is zero at V_G = V_T0 - eta |V_D - V_S| and rises with the gate at the rate 1/n,
n = 1 + gamma / (2 sqrt(V_P + phi)), which falls from weak to strong inversion. m widens the
subthreshold slope to n m U_T per e-fold of current without touching the square law above
it. v_f and v_r tend to V_P - V_S and V_P - V_D in strong inversion and to zero in weak
inversion, so theta (mobility) and V_C (velocity saturation) act only above threshold.

I is the current into the drain. Swapping drain and source swaps i_f and i_r and leaves
every other factor alone, so I(d, s) = -I(s, d). A PMOS is the NMOS law mirrored:
I_p(V_G, V_D, V_S, V_B) = -I_n(V_B - V_G, V_B - V_D, V_B - V_S), with V_T0 its threshold
magnitude.
"""

from dataclasses import dataclass, fields, replace

import numpy as np

BOLTZMANN_OVER_CHARGE = 8.617333262e-5  # V/K

# Keeps |v_f - v_r| smooth at V_D = V_S, far below any voltage that matters
SMOOTHING = 1e-4


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_CHARGE * (celsius + 273.15)


@dataclass(frozen=True)
class Device:
    """Parameters of one device, each a float or an array that broadcasts against the voltages."""

    threshold: object  # V_T0, V
    gamma: object  # body factor, V^0.5
    phi: object  # surface potential, V
    ideality: object  # m
    log_specific: object  # ln(I_S / 1 A)
    theta: object  # 1/V
    saturation: object  # 1 / V_C, 1/V
    modulation: object  # lambda, 1/V
    dibl: object  # eta
    polarity: int = 1  # +1 NMOS, -1 PMOS

    def shifted(self, delta):
        return replace(self, threshold=np.add(self.threshold, delta))

    def vector(self):
        return np.array([getattr(self, field.name) for field in fields(self)[:-1]], dtype=float)

    @classmethod
    def from_vector(cls, values, polarity):
        return cls(*values, polarity=polarity)


def ekv(x):
    """F(x) = ln^2(1 + e^(x/2)), with no overflow for large x."""
    return np.logaddexp(0.0, 0.5 * x) ** 2


def nmos_current(device, gate, drain, source, thermal):
    drain_source = drain - source
    spread = np.sqrt(drain_source**2 + SMOOTHING**2)
    root_phi = np.sqrt(device.phi)
    effective = gate - device.threshold + device.dibl * spread + device.phi + device.gamma * root_phi
    inside = effective + 0.25 * device.gamma**2
    inside = 0.5 * (inside + np.sqrt(inside**2 + SMOOTHING**2))
    pinch = effective - device.phi - device.gamma * (np.sqrt(inside) - 0.5 * device.gamma)
    scale = device.ideality * thermal
    forward = ekv((pinch - source) / scale)
    reverse = ekv((pinch - drain) / scale)
    overdrive_forward = 2 * scale * np.sqrt(forward)
    overdrive_reverse = 2 * scale * np.sqrt(reverse)
    mobility = 1 + device.theta * 0.5 * (overdrive_forward + overdrive_reverse)
    velocity = 1 + device.saturation * np.sqrt((overdrive_forward - overdrive_reverse) ** 2 + SMOOTHING**2)
    return np.exp(device.log_specific) * (forward - reverse) * (1 + device.modulation * spread) / (mobility * velocity)


def current(device, gate, drain, source, body, thermal):
    """Current into the drain, A, for terminal voltages from ground."""
    if device.polarity > 0:
        return nmos_current(device, gate - body, drain - body, source - body, thermal)
    return -nmos_current(device, body - gate, body - drain, body - source, thermal)
