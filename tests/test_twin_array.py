import re
import subprocess
from pathlib import Path

import pytest
from netlists import junctions, transistors, unbalance, wiring

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
SCHEMATIC = CELLS / "sca_twin_array.spice"
LAYOUT = ROOT / "build" / "gds" / "sca_twin_array.gds"
EXTRACTED = ROOT / "build" / "extracted" / "sca_twin_array.spice"
CHECK = ROOT / "layout" / "check" / "ring"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
FINGERS = 64
SIDES = {"a": "outa", "b": "outb"}

# Each 1 % of capacitance between the outputs gives 6 to 9 mV of offset
# through the input pair's kick (architecture, Comparator), so the outputs
# are held ten times tighter than the pairs' mirrored nets.
OUTPUT_BALANCE = 0.001


def instances(path):
    """Instance lines of the block's subcircuit, by name."""
    found = {}
    for line in re.sub(r"\n\+", " ", path.read_text()).splitlines():
        words = line.split()
        if words and words[0].startswith("x"):
            found[words[0]] = words[1:]
    return found


def test_schematic_columns():
    found = instances(SCHEMATIC)
    for side, output in SIDES.items():
        assert found[f"xload{side}"] == ["vdd", output, "vg", "vss", "sca_load"]
        for column in range(4):
            top = output
            for row in range(4):
                bottom = f"{side}{column}_{row}"
                bit = f"c[{4 * column + row}]"
                assert found[f"xcell{side}{column}_{row}"] == [top, bottom, "vg", bit, "vss", "sca_unit"]
                top = bottom
            inputs = [f"c[{4 * column + row}]" for row in (3, 2, 1, 0)]
            assert found[f"xfooter{side}{column}"] == [top, *inputs, "vdd", "vss", "sca_footer"]
    assert len(found) == 2 * (1 + 16 + 4)


# A merged load device of the total width would select another model bin
@pytest.mark.parametrize("side", SIDES)
def test_extraction_keeps_every_load_finger(side):
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make netlists"
    output = SIDES[side]
    fingers = [found for found in transistors(EXTRACTED, (NFET,)) if {found[0], found[2]} == {"vdd", output}]
    assert len(fingers) == FINGERS
    for _drain, gate, _source, body, _model, values in fingers:
        assert (gate, body) == ("vg", "vss")
        assert values["w"] == 0.42 and values["l"] == 0.15


def test_rail_drives_only_stochastic_and_load_gates():
    on_rail = [found for found in transistors(EXTRACTED, (NFET, PFET)) if found[1] == "vg"]
    assert len(on_rail) == 2 * (16 + FINGERS)
    for *_nets, model, values in on_rail:
        assert model == NFET and values["w"] == 0.42 and values["l"] == 0.15


def test_outputs_carry_the_primitives_junctions():
    load = junctions(transistors(CELLS / "sca_load.spice", (NFET,)))["out"]
    unit = junctions(transistors(CELLS / "sca_unit.spice", (NFET,)))["top"]
    expected = [load[k] + 4 * unit[k] for k in (0, 1)]
    extracted = junctions(transistors(EXTRACTED, (NFET, PFET)))
    for output in SIDES.values():
        assert extracted[output] == pytest.approx(expected, abs=1e-6)


def test_outputs_carry_equal_wiring():
    assert unbalance(wiring(EXTRACTED), "outa", "outb") <= OUTPUT_BALANCE


@pytest.mark.parametrize("box", ["array_a", "array_b"])
def test_each_array_sits_in_its_ring(box):
    assert LAYOUT.is_file(), f"{LAYOUT} is missing: run make"
    run = subprocess.run([CHECK, LAYOUT, "sca_twin_array", box, "p"], capture_output=True, text=True)
    assert (run.returncode, run.stdout.strip()) == (0, f"ring: closed p-tap ring around {box}")
