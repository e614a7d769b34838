import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import threshold_share  # noqa: E402
from model.sweeps import SPICEINIT, SimulationError  # noqa: E402


def subthreshold_curve(vt, slope=0.09, current_at_vt=667e-9, step=0.001, top=1.4):
    """Exponential below vt, linear above, continuous at vt."""
    gate = [round(i * step, 6) for i in range(int(top / step) + 1)]
    current = []
    for volts in gate:
        if volts <= vt:
            current.append(current_at_vt * 10 ** ((volts - vt) / slope))
        else:
            current.append(current_at_vt * (1 + (volts - vt) / slope * math.log(10)))
    return gate, current


# THRESHOLD
def test_threshold_known_answer():
    gate, current = subthreshold_curve(0.6931)
    assert threshold_share.threshold(gate, current, 667e-9) == pytest.approx(0.6931, abs=2e-5)


def test_threshold_moves_with_criterion():
    gate, current = subthreshold_curve(0.65)
    # a decade below the criterion lies one slope lower
    assert threshold_share.threshold(gate, current, 66.7e-9) == pytest.approx(0.56, abs=1e-4)


def test_threshold_never_reached_fails():
    gate, current = subthreshold_curve(0.65, top=0.5)
    with pytest.raises(ValueError, match="never reaches"):
        threshold_share.threshold(gate, current, 667e-9)


def test_threshold_on_from_the_start_fails():
    with pytest.raises(ValueError, match="above the criterion"):
        threshold_share.threshold([0.0, 0.1], [1e-3, 2e-3], 667e-9)


@pytest.mark.parametrize("gate,current", [
    ([0.0, 0.1, 0.2], [1e-12, float("nan"), 1e-3]),
    ([0.0, 0.2, 0.1], [1e-12, 1e-9, 1e-3]),
    ([0.0], [1e-12]),
    ([0.0, 0.1], [1e-12]),
])
def test_threshold_garbled_fails(gate, current):
    with pytest.raises(ValueError):
        threshold_share.threshold(gate, current, 667e-9)


# SHARE
def test_share_known_answer():
    # 120 mV of spread unbiased, 90 mV biased: a quarter cancelled
    assert threshold_share.share(750.0, 630.0, 700.0, 610.0) == pytest.approx(0.25)


def test_share_no_bias_effect_is_zero():
    assert threshold_share.share(750.0, 630.0, 750.0, 630.0) == pytest.approx(0.0)


def test_share_wider_biased_spread_is_negative():
    assert threshold_share.share(750.0, 630.0, 770.0, 620.0) == pytest.approx(-0.25)


def test_share_slow_and_fast_swapped_fails():
    with pytest.raises(ValueError, match="not above"):
        threshold_share.share(630.0, 750.0, 610.0, 700.0)


# INPUT FILES
def test_read_sweep(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep unbiased biased\n 0.0 1e-12 2e-12\n 0.001 1.1e-12 2.2e-12\n\n")
    gate, unbiased, biased = threshold_share.read_sweep(path)
    assert gate == [0.0, 0.001] and unbiased == [1e-12, 1.1e-12] and biased == [2e-12, 2.2e-12]


def test_read_sweep_missing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        threshold_share.read_sweep(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    " v-sweep unbiased biased\n 0.0 1e-12\n",
    " v-sweep unbiased biased\n 0.0 1e-12 abc\n",
    " v-sweep unbiased biased\n",
])
def test_read_sweep_garbled_fails(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        threshold_share.read_sweep(path)


# RUNS
FIGURES = "Note: x\nfbb_settled_mv = 185.584\ni_read_unbiased_ua = 70.2\ni_read_biased_ua = 83.1\n"


def fake_ngspice(monkeypatch, log):
    def run(command, **options):
        deck = Path(command[-1])
        gate, unbiased = subthreshold_curve(0.70)
        _, biased = subthreshold_curve(0.65)
        rows = [" v-sweep unbiased biased"] + [f" {a} {b} {c}" for a, b, c in zip(gate, unbiased, biased)]
        (deck.parent / f"{deck.stem}_sweep.txt").write_text("\n".join(rows) + "\n")
        return subprocess.CompletedProcess(command, 0, stdout=log, stderr="")
    monkeypatch.setattr(threshold_share.subprocess, "run", run)
    monkeypatch.setattr(threshold_share, "kit_header", lambda process: "* kit\n")


def test_run_process(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, FIGURES)
    figures = threshold_share.run_process("fs", tmp_path)
    assert figures["fbb_settled_mv"] == pytest.approx(185.584)
    assert figures["i_read_biased_ua"] == pytest.approx(83.1)
    assert figures["vt_unbiased_mv"] == pytest.approx(700, abs=0.05)
    assert figures["vt_biased_mv"] == pytest.approx(650, abs=0.05)
    assert (tmp_path / ".spiceinit").read_text() == SPICEINIT


def test_run_process_line_missing_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, FIGURES.replace("i_read_biased_ua = 83.1\n", ""))
    with pytest.raises(SimulationError, match="i_read_biased_ua"):
        threshold_share.run_process("fs", tmp_path)


@pytest.mark.parametrize("line", ["fbb_settled_mv = \n", "fbb_settled_mv = nan-ish\n", "fbb_settled_mv = nan\n",
                                  "fbb_settled_mv = 1\nfbb_settled_mv = 2\n"])
def test_run_process_line_garbled_fails(tmp_path, monkeypatch, line):
    fake_ngspice(monkeypatch, FIGURES.replace("fbb_settled_mv = 185.584\n", line))
    with pytest.raises(SimulationError, match="fbb_settled_mv"):
        threshold_share.run_process("fs", tmp_path)


# KIT HEADER
LIBRARY = """* kit
.lib tt
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_tt.spice
.endl tt
.lib fs
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_fs.spice
.include corners/fs.spice
.endl fs
"""


def test_kit_header_section(tmp_path):
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(LIBRARY)
    text = threshold_share.kit_header("fs", pdk_root=str(tmp_path), pdk="sky130A")
    assert f".include {combined}/continuous/parameters_fet_fs.spice" in text
    assert f".include {combined}/corners/fs.spice" in text
    assert "_tt" not in text and ".lib" not in text and ".endl" not in text


def test_kit_header_missing_section_fails(tmp_path):
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(LIBRARY)
    with pytest.raises(ValueError, match="no .lib sf"):
        threshold_share.kit_header("sf", pdk_root=str(tmp_path), pdk="sky130A")


def test_kit_header_missing_kit_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        threshold_share.kit_header("fs", pdk_root=str(tmp_path), pdk="sky130A")


def test_kit_header_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ValueError, match="PDK_ROOT"):
        threshold_share.kit_header("fs")
