import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
from model.cell import DIAGONAL_STEP, diagonal_grid  # noqa: E402
from model.sweeps import SimulationError, read_figure, read_table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model_sweeps"
FRAGMENT = ROOT / "benches" / "cell_margins.ctl"
COLUMNS = ["v(xcell.q)", "i(vlevel_q)"]
HEADER = """* tt
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.temp 27
.param vdd=1.4
"""


def test_good_table():
    table = read_table(CASES / "good.txt", COLUMNS, 3)
    assert table["i(vlevel_q)"][2] == pytest.approx(1.1601234e-05)


@pytest.mark.parametrize("name, rows, columns, message", [
    ("absent.txt", 3, COLUMNS, "missing"),
    ("empty.txt", 3, COLUMNS, "empty"),
    ("good.txt", 4, COLUMNS, "3 rows, expected 4"),
    ("good.txt", 3, COLUMNS + ["v(vpw)"], "no column v\\(vpw\\)"),
    ("short_row.txt", 3, COLUMNS, "line 3: 2 fields"),
    ("not_number.txt", 3, COLUMNS, "line 3: not a number"),
    ("not_finite.txt", 3, COLUMNS, "not finite"),
])
def test_bad_table_fails_clearly(name, rows, columns, message):
    with pytest.raises(SimulationError, match=message):
        read_table(CASES / name, columns, rows)


def test_figure_must_be_printed_once():
    assert read_figure("read_snm_mv = 251.6\n", "read_snm_mv") == pytest.approx(251.6)
    with pytest.raises(SimulationError, match="found 0"):
        read_figure("Error: no such vector\n", "read_snm_mv")
    with pytest.raises(SimulationError, match="not a number"):
        read_figure("read_snm_mv = $&read_snm\n", "read_snm_mv")
    with pytest.raises(SimulationError, match="not finite"):
        read_figure("read_snm_mv = nan\n", "read_snm_mv")
    with pytest.raises(SimulationError, match="found 2"):
        read_figure("read_snm_mv = 251.6\nread_snm_mv = 251.6\n", "read_snm_mv")


@pytest.fixture
def run_folder(signoff_folder):
    return signoff_folder(HEADER, vdd="1.4", temp="27")


def fake_ngspice(monkeypatch, returncode, stdout):
    def run(command, **options):
        return subprocess.CompletedProcess(command, returncode, stdout=stdout, stderr="")
    monkeypatch.setattr(model_bench.subprocess, "run", run)


def test_bench_stops_when_ngspice_fails(run_folder, monkeypatch):
    fake_ngspice(monkeypatch, 1, "")
    with pytest.raises(SystemExit, match="ngspice exited with 1"):
        model_bench.main()


def test_bench_stops_when_a_sweep_is_missing(run_folder, monkeypatch):
    fake_ngspice(monkeypatch, 0, "vpw_mv = 180.0\nread_snm_mv = 290.0\n")
    with pytest.raises(SystemExit, match="half_qb.txt: missing"):
        model_bench.main()


def test_bench_stops_without_the_transistor_margin(run_folder, monkeypatch):
    fake_ngspice(monkeypatch, 0, "vpw_mv = 180.0\n")
    with pytest.raises(SystemExit, match="read_snm_mv"):
        model_bench.main()


def test_deck_measures_margins_as_cell_mc():
    text, reverse_low = model_bench.deck("* header", "cells.spice", 1.4, False)
    assert text.count(f".include {ROOT}/benches/cell_margins.ctl") == 1
    assert ".include $ROOT/benches/cell_margins.ctl" in (ROOT / "benches" / "cell_mc.sp").read_text()
    assert "dc vdiagonal" not in text and "tran " not in text
    assert "read_only" not in text and "read_only" not in (ROOT / "benches" / "cell_mc.sp").read_text()
    assert reverse_low == pytest.approx(0.6)


def test_sample_deck_skips_the_write_trip():
    text, _ = model_bench.deck("* header", "cells.spice", 1.4, True)
    assert re.search(r"^set read_only$.*^\.include .*cell_margins\.ctl$", text, re.M | re.S)
    assert re.search(r"^if \$\?read_only$\n(.*\n)*^tran ", FRAGMENT.read_text(), re.M)


def test_fragment_sweeps_the_model_diagonal():
    sweeps = re.findall(r"^dc vdiagonal (\S+) (\S+) (\S+)$", FRAGMENT.read_text(), re.M)
    assert len(sweeps) == 2
    # 1.95 V is the highest supply of any row
    for start, stop, step in sweeps:
        assert float(step) == pytest.approx(DIAGONAL_STEP)
        assert float(start) <= diagonal_grid(1.95)[0] and float(stop) >= diagonal_grid(1.95)[-1]
