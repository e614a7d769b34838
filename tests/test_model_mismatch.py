import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.mismatch import KitError, cell_sigmas, device_sigma, evaluate  # noqa: E402

KIT = Path(__file__).resolve().parent / "cases" / "model_kit"


def nmos_sigma(width, length):
    return 4e-3 / math.sqrt(width * length) * (0.01 * 8 / length + 0.99) * (0.04 * 7 / width + 0.96)


def test_sigmas_of_the_six_devices():
    pmos = 6e-3 / math.sqrt(0.42 * 0.30)  # the PMOS geometry factor scales only its process shift
    expected = [nmos_sigma(1.0, 0.15), pmos, nmos_sigma(0.55, 0.20)] * 2
    np.testing.assert_allclose(cell_sigmas(KIT), expected, rtol=1e-12)


def test_mismatch_factor_scales_every_sigma():
    np.testing.assert_allclose(cell_sigmas(KIT, mismatch_factor=2.0), 2 * cell_sigmas(KIT), rtol=1e-12)


def test_missing_device_fails():
    models = (KIT / "models_fet.spice").read_text()
    with pytest.raises(KitError, match="no subckt"):
        device_sigma(models, "", "sky130_fd_pr__nfet_01v8_lvt", 1.0, 0.15)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(KitError, match="cannot read"):
        cell_sigmas(tmp_path)


def test_expression_reader():
    names = {"l": 0.15, "w": 2.0, "draw": 1.0}
    assert evaluate("3*sqrt(w)/(l*10)-1", names) == pytest.approx(3 * math.sqrt(2.0) / 1.5 - 1)
    assert evaluate("AGAUSS(0, 2.0, 1) + sw_vth0_x", names) == pytest.approx(2.0)
    with pytest.raises(KitError):
        evaluate("__import__('os')", names)
    with pytest.raises(KitError):
        evaluate("unknown_name * 2", names)
