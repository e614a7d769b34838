import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import power_split  # noqa: E402
from model.sweeps import SimulationError  # noqa: E402

TOP = """power: test
.subckt dorwell_sram CLK Q0 VDD VSS
Xctrl CLK a VDD VSS sram_ctrl
Xbuf_wen a VSS VSS VDD VDD b sky130_fd_sc_hd__buf_4
Xenable a b iso keep tail VDD VSS sense_enable
Xtiming a b c d e f c g h VDD VSS timing
Xdec a c wl
+ VDD VSS rowdec
Xarray wl iso keep tail Q0 VDD VSS vpw array
Xbias CLK vpw VDD VSS wellbias
.ends dorwell_sram
vsupply vdd 0 1.8
.control
save v(vdd)
tran 1n 300n
echo "p_read_uw = 1"
.endc
.end
"""

LOG = """p_read_uw = 180.0
p_inputs_uw = 2.0
p_columns_uw = 90.0
p_enables_uw = 40.0
p_decoder_uw = 27.0
p_generator_uw = 13.0
p_timing_uw = 3.0
p_logic_uw = 5.0
"""


def test_every_part_on_its_own_supply():
    deck = power_split.split_top(TOP)
    assert "Xbuf_wen a VSS VSS vdd_logic vdd_logic b sky130_fd_sc_hd__buf_4" in deck
    assert "Xdec a c wl vdd_decoder VSS rowdec" in deck
    assert "Xarray wl iso keep tail Q0 vdd_columns VSS vpw array" in deck
    assert "Xenable a b iso keep tail vdd_enables VSS sense_enable" in deck
    assert "Xtiming a b c d e f c g h vdd_timing VSS timing" in deck
    assert "Xbias CLK vpw vdd_generator VSS wellbias" in deck
    for part in power_split.ORDER:
        assert f"Vpart_{part} VDD vdd_{part} 0" in deck
    assert deck.index("Vpart_logic") < deck.index(".ends dorwell_sram")
    assert "vsupply vdd 0 1.8" in deck


def test_measures_follow_the_bench():
    deck = power_split.add_measures(power_split.split_top(TOP))
    lines = deck.splitlines()
    assert lines[lines.index(".control") + 1].startswith("save i(v.xdut.vpart_columns)")
    assert lines.index('echo "p_logic_uw = $&p_logic_uw"') < lines.index(".endc")
    assert lines.index('echo "p_read_uw = 1"') < lines.index("let part_columns = -1")


def test_unlisted_instance_fails():
    with pytest.raises(power_split.SplitError):
        power_split.split_top(TOP.replace("Xbias", "Xspare"))


def test_missing_part_fails():
    with pytest.raises(power_split.SplitError):
        power_split.split_top(TOP.replace("Xbias CLK vpw VDD VSS wellbias\n", ""))


def test_no_top_level_fails():
    with pytest.raises(power_split.SplitError):
        power_split.split_top(TOP.replace(".subckt dorwell_sram", ".subckt other"))


def test_table_adds_inputs_to_logic():
    lines = power_split.table(*power_split.parts_from_log(LOG))
    assert lines == [
        "columns = 90.0",
        "enables = 40.0",
        "decoder = 27.0",
        "generator = 13.0",
        "timing = 3.0",
        "logic = 7.0",
        "sum = 180.0",
        "p_read_uw = 180.0",
    ]


@pytest.mark.parametrize("log", [
    LOG.replace("p_decoder_uw = 27.0\n", ""),
    LOG.replace("p_decoder_uw = 27.0", "p_decoder_uw = $&p_decoder_uw"),
    LOG.replace("p_generator_uw = 13.0", "p_generator_uw = nan"),
    "",
])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(SimulationError):
        power_split.parts_from_log(log)


def test_negative_part_fails():
    with pytest.raises(power_split.SplitError):
        power_split.parts_from_log(LOG.replace("p_enables_uw = 40.0", "p_enables_uw = -3.0"))


STANDBY_LOG = """i_standby_ua = 0.772
i_columns_ua = 0.30
i_enables_ua = 0.05
i_decoder_ua = 0.20
i_generator_ua = 0.002
i_timing_ua = 0.02
i_logic_ua = 0.2
"""


def test_standby_split_reads_currents():
    lines = power_split.table(*power_split.parts_from_log(STANDBY_LOG, standby=True), standby=True)
    assert lines[0] == "columns = 0.300"
    assert lines[-2] == "sum = 0.772"
    assert lines[-1] == "i_standby_ua = 0.772"


def test_standby_split_missing_part_fails():
    with pytest.raises(SimulationError):
        power_split.parts_from_log(STANDBY_LOG.replace("i_timing_ua = 0.02\n", ""), standby=True)


def test_measures_take_the_window():
    deck = power_split.add_measures(power_split.split_top(TOP), power_split.STANDBY_WINDOW)
    assert "meas tran part_decoder avg i(v.xdut.vpart_decoder) from=1u to=2u" in deck
    assert 'echo "i_decoder_ua = $&i_decoder_ua"' in deck
