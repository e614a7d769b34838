import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/dorwell_sram.toml"
CELL = re.compile(r"^\s*x\S*\s.*\s(sky130_fd_sc_hd__\w+)\s*$", re.I | re.M)


def used_cells(texts):
    """Kit standard cells that instance lines of SPICE texts name."""
    found = set()
    for text in texts:
        found |= {name.lower() for name in CELL.findall(text)}
    return found


def extracted_cells(config):
    """Cells that the configuration takes from the kit's layout with its wiring."""
    return {cell["name"].lower() for cell in config.get("cell", []) if cell.get("parasitics") == "c"}


def macro_sources(config):
    decks = [ROOT / bench["deck"] for bench in config["bench"] if "deck" in bench]
    netlists = sorted((ROOT / "netlist").glob("*.spice"))
    logic = ROOT / "build/rtl/sram_ctrl.spice"
    return decks + netlists + [logic]


def test_instances_are_found():
    text = "Xbuf a VSS VSS VDD VDD b sky130_fd_sc_hd__buf_4\n* xnote sky130_fd_sc_hd__inv_2\n"
    text += "xload q 0 0 vdd vdd q_n sky130_fd_sc_hd__inv_1\n"
    assert used_cells([text]) == {"sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__inv_1"}


def test_unlisted_cell_is_missed():
    config = {"cell": [{"name": "sky130_fd_sc_hd__inv_1", "parasitics": "c"},
                       {"name": "sky130_fd_sc_hd__buf_4", "schematic": ""}]}
    used = used_cells(["x1 a 0 0 v v y sky130_fd_sc_hd__inv_1\nx2 a 0 0 v v y sky130_fd_sc_hd__buf_4\n"])
    assert used - extracted_cells(config) == {"sky130_fd_sc_hd__buf_4"}


def test_missing_source_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        used_cells([(tmp_path / "absent.spice").read_text()])


def test_every_macro_cell_carries_its_layout():
    config = tomllib.loads(CONFIG.read_text())
    sources = macro_sources(config)
    used = used_cells([path.read_text() for path in sources])
    assert used, "no standard cell found in the macro's netlists and benches"
    assert sorted(used - extracted_cells(config)) == []
