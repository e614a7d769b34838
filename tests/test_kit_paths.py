import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SKIPPED = {".git", ".venv", "build", "__pycache__"}
DEFAULT = re.compile(r"PDK_ROOT\s*\?=\s*/opt/pdk\b|\$\{PDK_ROOT:-/opt/pdk\}")


def kit_paths(text):
    """Lines that name the kit's folder other than as the PDK_ROOT default."""
    return [line for line in text.splitlines() if "/opt/pdk" in DEFAULT.sub("", line)]


def project_files():
    for path in ROOT.rglob("*"):
        if path.is_file() and path != Path(__file__).resolve() and not SKIPPED & set(path.relative_to(ROOT).parts):
            yield path


def test_default_forms_pass():
    assert kit_paths("PDK_ROOT ?= /opt/pdk\nlib=${PDK_ROOT:-/opt/pdk}/sky130A") == []


def test_absolute_include_is_found():
    line = ".include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    assert kit_paths(f"* deck\n{line}\n") == [line]


def test_default_and_path_on_one_line_is_found():
    line = "PDK_ROOT ?= /opt/pdk  # see /opt/pdk/sky130A"
    assert kit_paths(line) == [line]


def test_no_project_file_names_the_kit_folder():
    found = []
    for path in project_files():
        try:
            text = path.read_text()
        except UnicodeDecodeError:
            continue
        found += [f"{path.relative_to(ROOT)}: {line}" for line in kit_paths(text)]
    assert found == []
