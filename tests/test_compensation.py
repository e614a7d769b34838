import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import compensation  # noqa: E402
from model.sweeps import SPICEINIT  # noqa: E402

KIT = "/opt/kit/combined"
HEADER = f"""* tt
.include {KIT}/continuous/parameters_fet_tt.spice
.include {KIT}/continuous/parameters_res_nom.spice
.include {KIT}/continuous/models_fet.spice
.include {KIT}/corners/tt.spice
.include {KIT}/corners/tt/specialized_cells.spice
.include {KIT}/rescap/res_typical__cap_typical.spice
.include {KIT}/rescap/res_typical__cap_typical__lin.spice
.temp 27
.param vdd=1.8
"""


def test_swap_header_process_and_resistor():
    text = compensation.swap_header(HEADER, "ss", "high")
    assert f"{KIT}/continuous/parameters_fet_ss.spice" in text
    assert f"{KIT}/corners/ss.spice" in text
    assert f"{KIT}/corners/ss/specialized_cells.spice" in text
    assert f"{KIT}/continuous/parameters_res_high.spice" in text
    assert f"{KIT}/rescap/res_high__cap_high__lin.spice" in text
    assert "_tt" not in text and "corners/tt" not in text and "res_typical" not in text
    assert ".temp" not in text and ".param vdd" not in text


def test_swap_header_keeps_nominal_resistor():
    text = compensation.swap_header(HEADER, "ff", "nom")
    assert "parameters_fet_ff" in text and "parameters_res_nom" in text
    assert "res_typical__cap_typical.spice" in text


def test_swap_header_missing_line_fails():
    with pytest.raises(ValueError):
        compensation.swap_header(HEADER.replace("corners/tt.spice", "corners/other.spice"), "ss", "nom")


SETTLED = {"slow": 171.0, "fast": 141.0, "typical": 157.0, "slow_high_r": 176.0}


@pytest.fixture
def run_folder(signoff_folder):
    return signoff_folder(HEADER)


def fake_ngspice(monkeypatch, log):
    def run(command, **options):
        return subprocess.CompletedProcess(command, 0, stdout=log(Path(command[-1]).stem), stderr="")
    monkeypatch.setattr(compensation.subprocess, "run", run)


def test_settled_figures(run_folder, monkeypatch, capsys):
    fake_ngspice(monkeypatch, lambda name: f"Note: x\nfbb_settled_mv = {SETTLED[name]}\n")
    compensation.main()
    printed = capsys.readouterr().out
    assert "comp_slow_fast_mv = 30.00\n" in printed and "comp_slow_high_r_mv = 19.00\n" in printed
    assert (run_folder / ".spiceinit").read_text() == SPICEINIT


def test_settled_line_missing_fails(run_folder, monkeypatch):
    fake_ngspice(monkeypatch, lambda name: "Note: x\n")
    with pytest.raises(SystemExit, match="fbb_settled_mv"):
        compensation.main()


@pytest.mark.parametrize("log", ["fbb_settled_mv = \n", "fbb_settled_mv = abc\n", "fbb_settled_mv = nan\n",
                                 "fbb_settled_mv = 1\nfbb_settled_mv = 2\n"])
def test_settled_line_garbled_fails(run_folder, monkeypatch, log):
    fake_ngspice(monkeypatch, lambda name: log)
    with pytest.raises(SystemExit, match="fbb_settled_mv"):
        compensation.main()


def test_differences_sign_in_both_orders():
    slow_above = compensation.differences({"slow": 171.0, "fast": 141.0, "slow_high_r": 176.0, "typical": 157.0})
    assert slow_above["comp_slow_fast_mv"] == pytest.approx(30.0)
    assert slow_above["comp_slow_high_r_mv"] == pytest.approx(19.0)
    slow_below = compensation.differences({"slow": 141.0, "fast": 171.0, "slow_high_r": 157.0, "typical": 176.0})
    assert slow_below["comp_slow_fast_mv"] == pytest.approx(-30.0)
    assert slow_below["comp_slow_high_r_mv"] == pytest.approx(-19.0)
