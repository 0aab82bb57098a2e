import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "sca_load.spice"
JUNCTIONS = ROOT / "build" / "gds" / "sca_load.junctions"
EXTRACTED = ROOT / "build" / "extracted" / "sca_load.spice"
FINGERS = 64
MODEL = "sky130_fd_pr__nfet_01v8"
DRAWN = re.compile(r"^(vdd|out) junction area (\S+) um2 perimeter (\S+) um$", re.MULTILINE)


def devices(path):
    """Transistors of a flat netlist as (drain, gate, source, body, values)."""
    found = []
    for line in path.read_text().splitlines():
        if line.startswith("+"):
            raise AssertionError(f"continuation line in {path}: {line}")
        words = line.split()
        if len(words) < 6 or words[5] != MODEL:
            continue
        values = dict(word.split("=", 1) for word in words[6:])
        found.append((*words[1:5], {key: float(value) for key, value in values.items()}))
    return found


def totals(found):
    """Junction area and perimeter on each net."""
    result = {}
    for drain, _gate, source, _body, values in found:
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            total = result.setdefault(net, [0.0, 0.0])
            total[0] += values[area]
            total[1] += values[perimeter]
    return result


def test_schematic_fingers():
    found = devices(SCHEMATIC)
    assert len(found) == FINGERS
    for drain, gate, source, body, values in found:
        assert (drain, gate, source, body) == ("vdd", "g", "out", "vss")
        assert values["w"] == 0.42 and values["l"] == 0.15
        assert "m" not in values
        assert {"ad", "as", "pd", "ps"} <= set(values)


def test_schematic_carries_drawn_junctions():
    assert JUNCTIONS.is_file(), f"{JUNCTIONS} is missing: run make"
    drawn = {net: (float(area), float(perimeter)) for net, area, perimeter in DRAWN.findall(JUNCTIONS.read_text())}
    assert set(drawn) == {"vdd", "out"}
    schematic = totals(devices(SCHEMATIC))
    for net in ("vdd", "out"):
        assert schematic[net] == pytest.approx(drawn[net], abs=1e-6)


def test_extraction_keeps_every_finger():
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make netlists"
    found = devices(EXTRACTED)
    assert len(found) == FINGERS
    for *_nets, values in found:
        assert values["w"] == 0.42 and values["l"] == 0.15
    extracted = totals(found)
    schematic = totals(devices(SCHEMATIC))
    for net in ("vdd", "out"):
        assert extracted[net] == pytest.approx(schematic[net], abs=1e-6)
