import shutil
import struct
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read access time | at most 8 | 7.6639 | ns | ss temp=0 vdd=1.4 | 6.3 | 7.6639 | met |
| Read SNM mean | at least 40 | 243.1 | mV | sf temp=0 vdd=1.4, mean of 40 samples | 243.1 | 300 | met |
| Read SNM sigma | at most 165 | 15.5 | mV | fs temp=70 vdd=1.4, sigma of 40 samples | 10 | 15.5 | met |
| Model agreement | -15 to 15 |  | mV |  |  |  | bench model is missing |
"""

ROWS = [
    {"kind": "spec", "config": "top", "name": "read_access", "about": "Read access time", "figure": "access.t_access_ns",
     "unit": "ns", "max": 8},
    {"kind": "spec", "config": "top", "name": "read_snm_mean", "about": "Read SNM mean", "figure": "cell_mc.read_snm_mv",
     "unit": "mV", "min": 40, "samples": 40, "statistic": "mean"},
    {"kind": "spec", "config": "top", "name": "read_snm_sigma", "about": "Read SNM sigma", "figure": "cell_mc.read_snm_mv",
     "unit": "mV", "max": 165, "samples": 40, "statistic": "sigma"},
    {"kind": "spec", "config": "top", "name": "model_agreement", "about": "Model agreement", "figure": "model.rsnm_err_mv",
     "unit": "mV", "min": -15, "max": 15, "samples": 30, "statistic": "mean"},
    {"kind": "spec", "config": "top", "name": "bit_failure_rate", "about": "Projected bit-failure rate",
     "figure": "model.bfr", "max": 1e-6, "stretch": True},
    {"kind": "goal", "config": "top", "name": "read_snm_m4s", "figure": "read_snm_m4s", "min": 40,
     "value": "spec.read_snm_mean - 4 * spec.read_snm_sigma"},
]


def write_run(folder, figure, value, cells=""):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"Note: x\n{figure} = {value}\nother = 1\n")
    if cells:
        (folder / "cells.spice").write_text(cells)


def png_size(path):
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


# RUN FOLDERS
@pytest.mark.parametrize("name,expected", [
    ("ss_temp_0_vdd_1.4_sample_3", {"corner": "ss", "temp": 0.0, "vdd": 1.4, "sample": 3}),
    ("ss_temp_0.0_vdd_1.95", {"corner": "ss", "temp": 0.0, "vdd": 1.95, "sample": None}),
    ("tt", {"corner": "tt", "temp": None, "vdd": None, "sample": None}),
])
def test_parse_run_name(name, expected):
    assert datasheet.parse_run_name(name) == expected


@pytest.mark.parametrize("name", ["ss_temp", "ss_width_3", "ss_temp_cold", "_temp_0", "ss_sample_1.5"])
def test_parse_run_name_garbled_fails(name):
    with pytest.raises(ValueError):
        datasheet.parse_run_name(name)


def test_read_figure():
    assert datasheet.read_figure("x\nread_snm_mv = 243.5\nread_snm_mv_other = 1\n", "read_snm_mv") == 243.5


@pytest.mark.parametrize("text", ["", "read_snm_mv = \n", "read_snm_mv = abc\n", "read_snm_mv = nan\n",
                                  "read_snm_mv = 1\nread_snm_mv = 2\n"])
def test_read_figure_garbled_fails(text):
    with pytest.raises(datasheet.SimulationError):
        datasheet.read_figure(text, "read_snm_mv")


def test_bench_figures_keeps_samples_apart(tmp_path):
    write_run(tmp_path / "cell_mc" / "sf_temp_0_vdd_1.4_sample_1", "read_snm_mv", 240)
    write_run(tmp_path / "cell_mc" / "sf_temp_0_vdd_1.4_sample_2", "read_snm_mv", 250)
    write_run(tmp_path / "cell_mc" / "sf_temp_0_vdd_1.4", "read_snm_mv", 300)
    sampled = datasheet.bench_figures(tmp_path, "cell_mc", "read_snm_mv", samples=True)
    assert sorted(run["value"] for run in sampled) == [240, 250]
    nominal = datasheet.bench_figures(tmp_path, "cell_mc", "read_snm_mv", samples=False)
    assert [run["value"] for run in nominal] == [300]


def test_bench_figures_void_run_fails(tmp_path):
    write_run(tmp_path / "cell_mc" / "sf_temp_0_vdd_1.4_sample_1", "read_snm_mv", 240)
    write_run(tmp_path / "cell_mc" / "sf_temp_0_vdd_1.4_sample_2", "write_margin_mv", 500)
    with pytest.raises(ValueError, match="sample_2"):
        datasheet.bench_figures(tmp_path, "cell_mc", "read_snm_mv")


def test_bench_figures_missing_fails(tmp_path):
    with pytest.raises(datasheet.MissingInput):
        datasheet.bench_figures(tmp_path, "cell_mc", "read_snm_mv")
    (tmp_path / "cell_mc" / "sf_temp_0_vdd_1.4_sample_1").mkdir(parents=True)
    with pytest.raises(datasheet.MissingInput, match="run log missing"):
        datasheet.bench_figures(tmp_path, "cell_mc", "read_snm_mv")


# WORST POINT
def test_lowest_mean_in_both_orders():
    low, high = ("sf", 0.0, 1.4), ("fs", 70.0, 1.4)
    assert datasheet.lowest_mean({low: [200, 220], high: [230, 240]}) == low
    assert datasheet.lowest_mean({high: [230, 240], low: [200, 220]}) == low
    assert datasheet.lowest_mean({low: [260, 280], high: [230, 240]}) == high


def test_lowest_mean_is_the_mean_not_the_lowest_sample():
    wide, narrow = ("sf", 0.0, 1.4), ("fs", 70.0, 1.4)
    assert datasheet.lowest_mean({wide: [100, 400], narrow: [240, 241]}) == narrow


def test_lowest_mean_empty_fails():
    with pytest.raises(ValueError):
        datasheet.lowest_mean({})


def test_find_run_takes_the_nominal_run(tmp_path):
    write_run(tmp_path / "model" / "sf_temp_0_vdd_1.4_sample_1", "bfr", 1e-9)
    write_run(tmp_path / "model" / "sf_temp_0_vdd_1.4", "bfr", 1e-9)
    write_run(tmp_path / "model" / "sf_temp_70_vdd_1.4", "bfr", 1e-9)
    found = datasheet.find_run(tmp_path, "model", ("sf", 0.0, 1.4))
    assert found.name == "sf_temp_0_vdd_1.4"
    with pytest.raises(datasheet.MissingInput):
        datasheet.find_run(tmp_path, "model", ("fs", 0.0, 1.4))


# BUTTERFLY
def test_butterfly_case_plots(tmp_path):
    rows = datasheet.read_csv(CASES / "butterfly.csv", datasheet.BUTTERFLY_HEADER)
    assert len(rows) == 15 and rows[6] == [0.6, 0.952, 0.901, 0.775, 0.820]
    datasheet.plot_butterfly(rows, "case", tmp_path / "butterfly.png")
    assert png_size(tmp_path / "butterfly.png") == (600, 400)
    assert (tmp_path / "butterfly.png").stat().st_size < 100_000


def test_butterfly_missing_fails_clearly(tmp_path):
    write_run(tmp_path / "model" / "sf_temp_0_vdd_1.4", "bfr", 1e-9)
    with pytest.raises(datasheet.MissingInput, match="butterfly.csv"):
        datasheet.curve_butterfly(tmp_path, ("sf", 0.0, 1.4), tmp_path, "a run")
    with pytest.raises(datasheet.MissingInput, match="no run of model"):
        datasheet.curve_butterfly(tmp_path, ("fs", 0.0, 1.4), tmp_path, "a run")


def test_butterfly_curve_from_its_run(tmp_path):
    folder = tmp_path / "model" / "sf_temp_0_vdd_1.4"
    write_run(folder, "bfr", 1e-9)
    shutil.copy(CASES / "butterfly.csv", folder)
    lines = datasheet.curve_butterfly(tmp_path, ("sf", 0.0, 1.4), tmp_path, "a run")
    assert lines[0] == ".. figure:: butterfly.png" and (tmp_path / "butterfly.png").is_file()
    assert any("sf (fast NMOS), 1.4 V, 0 C" in line for line in lines)


@pytest.mark.parametrize("text", [
    "vin_v,out_q_v,out_qb_v,model_out_q_v\n0,1,1,1\n",
    "vin_v,out_qb_v,out_q_v,model_out_q_v,model_out_qb_v\n0,1,1,1,1\n",
    "vin_v,out_q_v,out_qb_v,model_out_q_v,model_out_qb_v\n0,1,1,1\n",
    "vin_v,out_q_v,out_qb_v,model_out_q_v,model_out_qb_v\n0,1,x,1,1\n",
    "vin_v,out_q_v,out_qb_v,model_out_q_v,model_out_qb_v\n0,1,nan,1,1\n",
    "vin_v,out_q_v,out_qb_v,model_out_q_v,model_out_qb_v\n",
    "",
])
def test_butterfly_garbled_fails(tmp_path, text):
    path = tmp_path / "butterfly.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        datasheet.read_csv(path, datasheet.BUTTERFLY_HEADER)


def test_read_margin_overlays_the_model(tmp_path):
    folder = tmp_path / "model" / "sf_temp_0_vdd_1.4"
    write_run(folder, "bfr", 1e-9)
    shutil.copy(CASES / "margins.csv", folder)
    points = {("sf", 0.0, 1.4): [240.0, 250.0, 260.0]}
    lines = datasheet.curve_read_margin(tmp_path, points, ("sf", 0.0, 1.4), 40, tmp_path, "a run")
    text = " ".join(lines)
    assert "mean 250.0 mV, sigma 10.0 mV" in text and "10 weighted draws" in text
    assert png_size(tmp_path / "read_margin.png") == (600, 400)


def test_read_margin_without_the_model(tmp_path):
    points = {("sf", 0.0, 1.4): [240.0, 250.0, 260.0]}
    lines = datasheet.curve_read_margin(tmp_path, points, ("sf", 0.0, 1.4), 40, tmp_path, "a run")
    assert "absent" in " ".join(lines)


# ROWS TABLE
def test_read_table(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    table = datasheet.read_table(path)
    assert table["Read access time"]["Worst"] == "7.6639"
    assert table["Model agreement"]["Worst"] == ""


def test_read_table_keeps_escaped_bars(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE + "| ISO_N above VDD - \\|Vtp\\| first | at least 0 | 57 | ps | ff | 57 | 366 | met |\n")
    table = datasheet.read_table(path)
    assert table["ISO_N above VDD - |Vtp| first"]["Worst"] == "57"
    assert datasheet.table_cells("| a \\| b | c |") == ["a | b", "c"]


def test_read_table_duplicate_and_missing_fail(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE + "| Read access time | at most 8 | 7 | ns | tt | 7 | 7 | met |\n")
    with pytest.raises(ValueError, match="twice"):
        datasheet.read_table(path)
    path.write_text(TABLE.replace("| Status |", "|"))
    with pytest.raises(ValueError):
        datasheet.read_table(path)
    with pytest.raises(datasheet.MissingInput):
        datasheet.read_table(tmp_path / "absent.md")


def test_limit_text():
    assert datasheet.limit_text(ROWS[0], "ns") == "at most 8 ns"
    assert datasheet.limit_text(ROWS[1], "mV") == "at least 40 mV, mean of 40 samples"
    assert datasheet.limit_text(ROWS[3], "mV") == "-15 to 15 mV, mean of 30 samples"
    assert datasheet.limit_text(ROWS[4]) == "at most 1e-06 (stretch)"


def test_where_text():
    assert datasheet.where_text("ss temp=0.0 vdd=1.4") == "ss, 1.4 V, 0 C"
    assert datasheet.where_text("tt") == "tt"
    assert datasheet.where_text("sf temp=0 vdd=1.4, mean of 40 samples") == "sf, 1.4 V, 0 C"
    assert datasheet.where_text("") == ""


def test_row_entries(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    write_run(tmp_path / "access" / "ss_temp_0_vdd_1.4", "t_access_ns", 7.66, "* column, extracted by Magic\n")
    write_run(tmp_path / "cell_mc" / "sf_temp_0_vdd_1.4_sample_1", "read_snm_mv", 240)
    report = {"figures": {"read_snm_m4s": 181.1},
              "checks": {"goals": {"items": [{"name": "read_snm_m4s", "status": "pass"}]}}}
    run = {"spec": tmp_path, "table": datasheet.read_table(path), "values": [], "report": report}
    entries = {entry["name"]: entry for entry in datasheet.row_entries(ROWS, {"top": run})}

    assert entries["read_access"]["figure"] == "7.6639 ns"
    assert entries["read_access"]["where"] == "ss, 1.4 V, 0 C"
    assert entries["read_access"]["source"] == "extracted column"
    assert entries["read_snm_mean"]["source"] == "schematic"
    assert entries["model_agreement"]["figure"] == "not run"
    assert entries["model_agreement"]["status"].startswith("not run")
    assert entries["bit_failure_rate"]["figure"] == "not run"
    goal = entries["read_snm_m4s"]
    assert goal["figure"] == "181.1 mV" and goal["status"] == "met"
    assert goal["where"] == "mean at sf, 1.4 V, 0 C; sigma at fs, 1.4 V, 70 C"


def test_equal_figures_name_no_corner(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE.replace("| 6.3 | 7.6639 |", "| 7.6639 | 7.6639 |"))
    values = [{"row": "read_access", "where": where, "value": "7.6639", "netlist": "configured"} for where in ("tt", "ss")]
    run = {"spec": tmp_path, "table": datasheet.read_table(path), "values": values, "report": None}
    entry = datasheet.row_entries(ROWS[:1], {"top": run})[0]
    assert entry["where"] == "equal in all 2 runs"
    run["values"] = values[:1]
    assert datasheet.row_entries(ROWS[:1], {"top": run})[0]["where"] == "ss, 1.4 V, 0 C"


def test_row_entries_without_a_run():
    entries = datasheet.row_entries(ROWS, {"top": None})
    assert all(entry["figure"] == "not run" for entry in entries)


def test_rows_rst_is_marked_generated():
    entries = datasheet.row_entries(ROWS[:1], {"top": None})
    text = datasheet.rows_rst(entries, "a run")
    assert text.startswith(".. Generated by scripts/datasheet.py from a run.")
    assert "   * - read_access\n     - at most 8 ns\n     - not run\n     -\n" in text


# DATASHEET RUNS
def test_read_share_garbled_fails(tmp_path):
    path = tmp_path / "results.csv"
    with pytest.raises(datasheet.MissingInput):
        datasheet.read_share(path)
    path.write_text(",".join(datasheet.SHARE_COLUMNS) + "\ntt,1,2,3,4,5\n")
    with pytest.raises(ValueError, match="no row for ss"):
        datasheet.read_share(path)
    path.write_text(",".join(datasheet.SHARE_COLUMNS) + "\ntt,1,2,x,4,5\n")
    with pytest.raises(ValueError):
        datasheet.read_share(path)


def test_offset_and_well_bias_curves(tmp_path):
    for corner, offset in (("tt", 3.0), ("ff", -12.0), ("fs", 20.0)):
        for sample in (1, 2, 3):
            write_run(tmp_path / "sa_offset" / f"{corner}_vdd_1.4_sample_{sample}", "offset_mv", offset + sample)
    lines = datasheet.curve_offset(tmp_path, 45, tmp_path, "a run")
    assert "3 fixed-seed samples" in " ".join(lines) and png_size(tmp_path / "sa_offset.png") == (600, 400)

    for corner, bias in (("ss", 230), ("ff", 150)):
        for vdd in (1.4, 1.95):
            for temp in (0, 70):
                write_run(tmp_path / "wellbias" / f"{corner}_temp_{temp}_vdd_{vdd}", "fbb_settled_mv", bias - temp / 2)
    write_run(tmp_path / "wellbias" / "ss_temp_0_vdd_1.4_sample_1", "fbb_max_mv", 240)
    (tmp_path / "compensation" / "tt").mkdir(parents=True)
    log = tmp_path / "compensation" / "tt" / "command.log"
    log.write_text("fbb_slow_mv = 171.5\nfbb_fast_mv = 140.2\n")
    with pytest.raises(ValueError, match="fbb_typical_mv"):
        datasheet.curve_well_bias(tmp_path, tmp_path, "a run")
    log.write_text("fbb_slow_mv = 171.5\nfbb_fast_mv = 140.2\nfbb_typical_mv = 157.1\n")
    datasheet.curve_well_bias(tmp_path, tmp_path, "a run")
    assert png_size(tmp_path / "well_bias.png") == (600, 400)


def test_goal_with_a_garbled_figure_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    run = {"spec": tmp_path, "table": datasheet.read_table(path), "values": [], "report": {"figures": {"read_snm_m4s": "x"}}}
    with pytest.raises(ValueError, match="read_snm_m4s"):
        datasheet.row_entries(ROWS, {"top": run})


def test_run_source_names_drawn_blocks(tmp_path):
    write_run(tmp_path / "access" / "ss_temp_0_vdd_1.4", "t_access_ns", 7.8,
              "* column, extracted by Magic\n* wellbias, extracted by Magic\n")
    write_run(tmp_path / "wellbias" / "fs_temp_0_vdd_1.95", "fbb_max_mv", 233.6,
              "* wellbias, extracted by Magic\n")
    write_run(tmp_path / "cell_mc" / "sf_temp_0_vdd_1.4_sample_1", "read_snm_mv", 240,
              "* The cells of bench cell_mc\n* wellbias, extracted by Magic\n* bitcell\n")
    write_run(tmp_path / "sa_hold" / "tt", "hold_errors", 0, "* senseamp\n* sky130_fd_sc_hd__inv_1\n")
    assert datasheet.run_source(tmp_path, "access") == "extracted column and generator"
    assert datasheet.run_source(tmp_path, "wellbias") == "extracted generator"
    assert datasheet.run_source(tmp_path, "cell_mc") == "extracted generator, schematic bitcell"
    assert datasheet.run_source(tmp_path, "sa_hold") == "schematic"
    assert datasheet.run_source(tmp_path, "model") == "model"
    write_run(tmp_path / "power" / "tt", "p_read_uw", 196.1,
              "* column, extracted by Magic\n* rowdec\n* sky130_fd_sc_hd__inv_1, extracted by Magic\n")
    assert datasheet.run_source(tmp_path, "power") == "extracted column, schematic rowdec, standard cells from the kit's layouts"


TIMING_LOG = """t_st_row_en_ns = 2.19
t_st_wl_far_ns = 3.07
t_st_trip_ns = 3.71
t_st_sense_ns = 3.96
t_st_sae_b_ns = 4.21
t_self_timed_ns = 5.57
t_row_en_ns = 2.20
t_wl_far_ns = 3.07
t_trip_ns = 3.71
t_sae_ns = 2.50
t_sense_ns = 2.98
t_sae_b_ns = 3.22
t_access_ns = 4.82
"""


def test_timing_rows_keep_each_mode_apart():
    rows = datasheet.timing_rows(TIMING_LOG)
    assert rows[0] == ["row enable", "2.19", "2.20"]
    assert rows[3] == ["SAE pin", "", "2.50"]
    assert rows[-1] == ["Q through VDD/2", "5.57", "4.82"]
    assert len(rows) == len(datasheet.TIMING_EVENTS)


@pytest.mark.parametrize("log", [
    TIMING_LOG.replace("t_st_trip_ns = 3.71\n", ""),
    TIMING_LOG.replace("t_sae_b_ns = 3.22", "t_sae_b_ns = $&t_sae_b_ns"),
    TIMING_LOG.replace("t_self_timed_ns = 5.57", "t_self_timed_ns = 1.57"),
    TIMING_LOG.replace("t_row_en_ns = 2.20", "t_row_en_ns = -2.20"),
    "",
])
def test_timing_rows_missing_garbled_or_out_of_order_fail(log):
    with pytest.raises((datasheet.SimulationError, ValueError)):
        datasheet.timing_rows(log)


def test_timing_rst_is_a_table():
    text = datasheet.timing_rst(datasheet.timing_rows(TIMING_LOG), "a run")
    assert text.startswith(".. Generated by scripts/datasheet.py from a run.")
    assert "   * - Q through VDD/2\n     - 5.57\n     - 4.82" in text
