import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "enable_load"
DEVICES = ["XMPIL", "XMPIR", "XMPKL", "XMPKR", "XMPTD", "XMNTD", "XMNT"]
SIZES = ["w", "l", "as", "ad", "ps", "pd"]


def statements(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.split() for line in lines]


def kit_device(words):
    models = [i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
    if len(models) != 1:
        raise ValueError(f"{words[0]}: no single kit model")
    device = {"model": words[models[0]]}
    for word in words[models[0] + 1:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise ValueError(f"{words[0]}: {word!r} is not a parameter")
        try:
            device[key.lower()] = float(value)
        except ValueError:
            raise ValueError(f"{words[0]}: {word!r} has no number") from None
    return device


def subckt_devices(text, name):
    """Kit devices of one subcircuit by instance name, with their model and sizes."""
    body = None
    for words in statements(text):
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1:2] == [name]:
            body = {}
        elif keyword == ".ends" and body is not None:
            return body
        elif body is not None and words[0][0] in "Xx" and any("sky130_fd_pr__" in w for w in words):
            instance = words[0].upper()
            if instance in body:
                raise ValueError(f"{instance} appears twice")
            body[instance] = kit_device(words)
    raise ValueError(f"no complete subcircuit {name}")


def differences(amplifier, load):
    found = []
    for name in DEVICES:
        if name not in amplifier or name not in load:
            found.append(f"{name} missing")
            continue
        if amplifier[name]["model"] != load[name]["model"]:
            found.append(f"{name} model")
        for size in SIZES:
            if size not in amplifier[name] or size not in load[name]:
                found.append(f"{name} {size} missing")
            elif not math.isclose(amplifier[name][size], load[name][size], rel_tol=1e-9):
                found.append(f"{name} {size}")
    return found


def amplifier_devices():
    return subckt_devices((ROOT / "cells" / "senseamp.spice").read_text(), "senseamp")


def load_text():
    return (ROOT / "netlist" / "enable_load.spice").read_text()


def test_load_matches_the_sense_amplifier():
    assert differences(amplifier_devices(), subckt_devices(load_text(), "enable_load")) == []


@pytest.mark.parametrize("size", SIZES)
def test_changed_size_is_caught(size):
    def widen(match):
        line = match.group(0)
        return re.sub(rf"\b{size}=([0-9.]+)", lambda m: f"{size}={float(m.group(1)) * 1.1:g}", line)
    changed = re.sub(r"^XMPKL .*$", widen, load_text(), flags=re.M)
    found = differences(amplifier_devices(), subckt_devices(changed, "enable_load"))
    assert found == [f"XMPKL {size}"]


def test_missing_device_is_caught():
    removed = re.sub(r"^XMNT .*\n", "", load_text(), flags=re.M)
    found = differences(amplifier_devices(), subckt_devices(removed, "enable_load"))
    assert found == ["XMNT missing"]


def test_missing_junction_is_caught():
    removed = re.sub(r"^(XMPIR .*) pd=\S+", r"\1", load_text(), flags=re.M)
    found = differences(amplifier_devices(), subckt_devices(removed, "enable_load"))
    assert found == ["XMPIR pd missing"]


def test_garbled_file_fails():
    with pytest.raises(ValueError):
        subckt_devices((CASES / "garbled.spice").read_text(), "enable_load")
