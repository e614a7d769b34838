import pytest


@pytest.fixture
def signoff_folder(tmp_path, monkeypatch):
    """A run folder with the variables that signoff gives a command bench."""
    def make(header, **variables):
        (tmp_path / "header.spice").write_text(header)
        monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        for name, value in variables.items():
            monkeypatch.setenv(f"SIGNOFF_{name.upper()}", value)
        return tmp_path
    return make
