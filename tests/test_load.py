import re
from pathlib import Path

import pytest
from netlists import junctions, transistors

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "sca_load.spice"
JUNCTIONS = ROOT / "build" / "gds" / "sca_load.junctions"
EXTRACTED = ROOT / "build" / "extracted" / "sca_load.spice"
FINGERS = 64
MODEL = "sky130_fd_pr__nfet_01v8"
DRAWN = re.compile(r"^(vdd|out) junction area (\S+) um2 perimeter (\S+) um$", re.MULTILINE)


def test_schematic_fingers():
    found = transistors(SCHEMATIC, (MODEL,))
    assert len(found) == FINGERS
    for drain, gate, source, body, _model, values in found:
        assert (drain, gate, source, body) == ("vdd", "g", "out", "vss")
        assert values["w"] == 0.42 and values["l"] == 0.15
        assert "m" not in values
        assert {"ad", "as", "pd", "ps"} <= set(values)


def test_schematic_carries_drawn_junctions():
    assert JUNCTIONS.is_file(), f"{JUNCTIONS} is missing: run make"
    drawn = {net: (float(area), float(perimeter)) for net, area, perimeter in DRAWN.findall(JUNCTIONS.read_text())}
    assert set(drawn) == {"vdd", "out"}
    schematic = junctions(transistors(SCHEMATIC, (MODEL,)))
    for net in ("vdd", "out"):
        assert schematic[net] == pytest.approx(drawn[net], abs=1e-6)


def test_extraction_keeps_every_finger():
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make netlists"
    found = transistors(EXTRACTED, (MODEL,))
    assert len(found) == FINGERS
    for *_nets, values in found:
        assert values["w"] == 0.42 and values["l"] == 0.15
    extracted = junctions(found)
    schematic = junctions(transistors(SCHEMATIC, (MODEL,)))
    for net in ("vdd", "out"):
        assert extracted[net] == pytest.approx(schematic[net], abs=1e-6)
