import os
import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest
from netlists import junctions, transistors, unbalance, wiring

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "pair_pattern.tcl"
MAGICRC = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
DRAWN = re.compile(r"^(\S+) junction area (\S+) um2 perimeter (\S+) um$", re.MULTILINE)

# fingers of each kind, as (model, drain and source, gate): count, and each
# model's W and L
CELLS = {
    "sca_ccpair": ({(PFET, ("da", "s"), "ga"): 8, (PFET, ("db", "s"), "gb"): 8, (PFET, ("s", "s"), "body"): 4},
                   {PFET: (2.0, 0.5)}),
    "sca_ccpair_half": ({(PFET, ("da", "s"), "ga"): 4, (PFET, ("db", "s"), "gb"): 4, (PFET, ("s", "s"), "body"): 4},
                        {PFET: (2.0, 0.5)}),
    "sca_ccpair_n": ({(NFET, ("da", "s"), "ga"): 4, (NFET, ("db", "s"), "gb"): 4, (NFET, ("s", "s"), "body"): 4},
                     {NFET: (1.0, 0.15)}),
    "sca_latchpair": ({(NFET, ("outp", "s"), "outn"): 4, (NFET, ("outn", "s"), "outp"): 4, (NFET, ("s", "s"), "body"): 4},
                      {NFET: (1.0, 0.15)}),
    "sca_latchpair_p": ({(PFET, ("outp", "s"), "outn"): 4, (PFET, ("outn", "s"), "outp"): 4, (PFET, ("s", "s"), "body"): 4},
                        {PFET: (1.0, 0.15)}),
    "sca_regen": ({(NFET, ("qa", "vss"), "qb"): 4, (NFET, ("qb", "vss"), "qa"): 4, (NFET, ("vss", "vss"), "vss"): 4,
                   (PFET, ("qa", "sa"), "qb"): 4, (PFET, ("qb", "sb"), "qa"): 4, (PFET, ("sa", "sb"), "vdd"): 2,
                   (PFET, ("sa", "sa"), "vdd"): 2, (PFET, ("sb", "sb"), "vdd"): 2},
                  {NFET: (1.0, 0.15), PFET: (3.0, 0.15)}),
    "sca_tail": ({(PFET, ("d", "vdd"), "g"): 2, (PFET, ("vdd", "vdd"), "vdd"): 2},
                 {PFET: (2.0, 0.5)}),
    "sca_reset": ({(NFET, ("sa", "vss"), "g"): 2, (NFET, ("qa", "vss"), "g"): 2, (NFET, ("qb", "vss"), "g"): 2,
                   (NFET, ("sb", "vss"), "g"): 2, (NFET, ("tail", "vss"), "g"): 2, (NFET, ("vss", "vss"), "vss"): 2},
                  {NFET: (0.42, 0.15)}),
    "sca_inverter": ({(NFET, ("out", "vss"), "in"): 2, (NFET, ("vss", "vss"), "vss"): 2,
                      (PFET, ("out", "vdd"), "in"): 2, (PFET, ("vdd", "vdd"), "vdd"): 2},
                     {NFET: (0.5, 0.15), PFET: (1.0, 0.15)}),
}


def kinds(found):
    return Counter((model, tuple(sorted((drain, source))), gate) for drain, gate, source, _body, model, _values in found)


def schematic(cell):
    return transistors(ROOT / "cells" / f"{cell}.spice", (NFET, PFET))


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_fingers(cell):
    expected, sizes = CELLS[cell]
    found = schematic(cell)
    assert kinds(found) == Counter(expected)
    for *_nets, model, values in found:
        assert (values["w"], values["l"]) == sizes[model]
        assert "m" not in values
        assert {"ad", "as", "pd", "ps"} <= set(values)


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_carries_drawn_junctions(cell):
    report = ROOT / "build" / "gds" / f"{cell}.junctions"
    assert report.is_file(), f"{report} is missing: run make"
    drawn = {net: (float(area), float(perimeter)) for net, area, perimeter in DRAWN.findall(report.read_text())}
    wanted = junctions(schematic(cell))
    assert set(drawn) == set(wanted)
    for net in drawn:
        assert wanted[net] == pytest.approx(drawn[net], abs=1e-6), net


# an end dummy on each of sa and sb in every p row
def test_regen_sources_carry_equal_junctions():
    report = ROOT / "build" / "gds" / "sca_regen.junctions"
    assert report.is_file(), f"{report} is missing: run make"
    drawn = {net: (float(area), float(perimeter)) for net, area, perimeter in DRAWN.findall(report.read_text())}
    assert drawn["sa"] == drawn["sb"]


def extracted(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run make netlists"
    return transistors(path, (NFET, PFET))


def dummy_nets(found):
    return {drain for drain, _gate, source, *_ in found if drain == source}


@pytest.mark.parametrize("cell", CELLS)
def test_extraction_keeps_every_finger(cell):
    expected, sizes = CELLS[cell]
    found = extracted(cell)
    assert kinds(found) == Counter(expected)
    for *_nets, model, values in found:
        assert (values["w"], values["l"]) == sizes[model]

    # nets without a dummy carry what was drawn
    extracted_totals, wanted = junctions(found), junctions(schematic(cell))
    for net in set(wanted) - dummy_nets(found):
        assert extracted_totals[net] == pytest.approx(wanted[net], abs=1e-6), net


@pytest.mark.xfail(strict=True, reason="Magic gives a dummy, whose drain and source are one node, a single "
                   "terminal, and ext2spice then puts the whole node's junction a second time on the first dummy "
                   "of that net (s in sca_ccpair 14.06 against 7.88 um2 drawn)")
@pytest.mark.parametrize("cell", CELLS)
def test_extraction_carries_drawn_junctions_on_dummy_nets(cell):
    found = extracted(cell)
    extracted_totals, wanted = junctions(found), junctions(schematic(cell))
    for net in dummy_nets(found):
        assert extracted_totals[net] == pytest.approx(wanted[net], abs=1e-6), net


def draw(pattern, mode, folder):
    result = folder / "result.txt"
    environment = dict(os.environ, PAIR_PATTERN=pattern, PAIR_MODE=mode, PAIR_RESULT=str(result))
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, CASE],
                         cwd=folder, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert result.is_file(), run.stdout + run.stderr
    return result.read_text().strip()


@pytest.mark.parametrize("pattern, mode", [("ABBA BAAB", "common"), ("AB BA", "split"), ("ABBA", "split")])
def test_common_centroid_patterns_draw(pattern, mode, tmp_path):
    assert draw(pattern, mode, tmp_path) == "done"


@pytest.mark.parametrize("pattern, message", [
    ("AB", "pair pattern {AB} is not common-centroid"),
    ("AB AB", "is not common-centroid"),
    ("AA BB", "is not common-centroid"),
    ("AABB", "is not common-centroid"),
    ("ABCA", "pair pattern row 'ABCA' holds a letter other than A and B"),
    ("ABBA baab", "holds a letter other than A and B"),
    ("", "pair pattern is empty"),
    ("AAAA", "needs units of both A and B"),
])
def test_pattern_is_refused(pattern, message, tmp_path):
    result = draw(pattern, "common", tmp_path)
    assert result.startswith("error ") and message in result, result


# Nets that face each other: each pair must see the same extracted wiring. A
# part in a hundred of the input pair's 7.4 fF gate wiring is 0.07 fF, a
# tenth of the imbalance that DR3 of the design review finds costly.
MIRRORED = {
    "sca_ccpair": [("da", "db"), ("ga", "gb")],
    "sca_ccpair_half": [("da", "db"), ("ga", "gb")],
    "sca_ccpair_n": [("da", "db"), ("ga", "gb")],
    "sca_latchpair": [("outp", "outn")],
    "sca_latchpair_p": [("outp", "outn")],
    "sca_regen": [("sa", "sb")],
    "sca_reset": [("sa", "sb"), ("qa", "qb")],
}
BALANCE = 0.01


@pytest.mark.parametrize("cell, first, second",
                         [(cell, first, second) for cell, nets in MIRRORED.items() for first, second in nets])
def test_mirrored_nets_carry_equal_wiring(cell, first, second):
    totals = wiring(ROOT / "build" / "extracted" / f"{cell}.spice")
    assert unbalance(totals, first, second) <= BALANCE, (totals[first], totals[second])


def test_regen_outputs_carry_equal_wiring():
    totals = wiring(ROOT / "build" / "extracted" / "sca_regen.spice")
    assert unbalance(totals, "qa", "qb") <= BALANCE, (totals["qa"], totals["qb"])


@pytest.mark.parametrize("first, second, balanced", [
    ("1e-15", "1.0099e-15", True), ("1.0099e-15", "1e-15", True),
    ("1e-15", "1.0102e-15", False), ("1.0102e-15", "1e-15", False),
])
def test_wiring_balance_near_the_bar(first, second, balanced, tmp_path):
    netlist = tmp_path / "pair.spice"
    netlist.write_text(f".subckt pair a b s\nC0 a s {first}\nC1 b s {second}\n.ends\n")
    assert (unbalance(wiring(netlist), "a", "b") <= BALANCE) == balanced


@pytest.mark.parametrize("text", ["C0 a s\n", "C0 a s one\n", "C0 a s 1e-15 extra\n"])
def test_garbled_capacitor_line_fails(text, tmp_path):
    netlist = tmp_path / "pair.spice"
    netlist.write_text(text)
    with pytest.raises(ValueError):
        wiring(netlist)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        wiring(tmp_path / "absent.spice")
